# Cutting the current amplifier output in bypass

The first cut of the quiet bypass kept stage 1, its TGE loop and the bias mirrors running from EN alone (a new EN inverter gives ENB) and cut only the two output cascodes. In bypass `XMCNOFF` pulled NC to VSS and `XMCPOFF` pulled PC to VIN, so that VG saw two cascodes off.

CAP now held its level, and taking BYP high moved VOUT by -4.4 mV (ss_cold, 1 mA), -5.3 mV (ss_cold, 20 mA), -6.3 mV (ss_hot, 1 mA) and -5.7 mV (ss_hot, 20 mA). Releasing BYP was worse than before and in the other direction: -188.2, -185.9, -173.4 and -167.7 mV at the same points, about 0.2 us after the edge. Runs: `signoff sim signoff/ldo.toml modes --corner ss_cold --samples 0` and the same at ss_hot, extracted `cac_core`; the EN and ramp parts were stopped once the BYP figures were in.

Both cascode gates recharge from their 0.2 uA diode branches, about 1.1 V each on some 50 to 65 fF, and SNK and SRC start from the rails. The 8 uA sink and the 8 uA replica source therefore come back a few hundred nanoseconds apart, and their difference lands on the pass gate.

The cascode gates were then kept biased in bypass, with a dump device beside each cascode (an NMOS from SNK to VIN and a PMOS from SRC to VSS) taking the branch current while BYP is high, switched from ON and ONB on one edge. On the schematic at ss_cold and 1 mA this gave +11.0 mV at release and -10.8 mV when BYP was taken, and with the extracted cell at ss_cold (`modes`, whole run) -12.3 and +27.2 mV at 1 mA, -14.6 and -41.3 mV at 20 mA. It was not kept, because the nodeset build (tools/nodesets.py) found the regulator at 1.951 V in bypass at ff_hot and 0.1 mA. With SRC pulled down to 1.26 V by its dump, the source cascode (gate on PC at 0.81 V) conducted from VG whenever VG rose above about 1.58 V, so the error amplifier could not lift the gate to its light-load level. The same ss_cold run also read +102.2 mV when EN rose (90.3 mV before) and -51.3 mV at the detector's step from state 0 to 1 on the ramp (-2.2 mV before), a dip of about 300 ns at 80.6 us. Its cause was not found. One reason to test is that the TGE loop at ss_cold now has the gain that it lacked before (tge-headroom-1v5.md), so charge that a section switch puts into CAP reaches VG more fully.

The output is now cut on the VG side. Each cascode drain (SNKO, SRCO) reaches VG through a transmission gate (`XMSNKTN` and `XMSNKTP`, `XMSRCTN` and `XMSRCTP`), and a dump on the same drain (`XMSNKD` to VIN, `XMSRCD` to VSS) carries the branch current while the gates are open. The mirrors, cascodes and their gates keep their levels in bypass, and VG sees only open switches whatever its level.

This third cut is the one kept, and it still misses the 50 mV target when BYP is released at 20 mA. `signoff sim signoff/ldo.toml modes --samples 0` with the extracted cell, excursion of VOUT in mV:

| change | ss_cold | ss_hot |
|---|---|---|
| BYP high, 1 mA and 20 mA | +35.7, +50.0 | +29.7, +36.0 |
| BYP low, 1 mA and 20 mA | -27.7, -57.3 | -24.2, -83.3 |
| EN high, 20 mA, overshoot | 95.4 | 66.8 |
| detector steps on the ramp | 2, worst -50.0 | 4, worst -57.0 |

While bypassed, SNKO sits at VIN and SRCO at VSS, so closing the gates on release shares the charge of both drain nodes with VG, and the two shares do not cancel. A dump that holds each drain near the gate's own level would remove most of it, and was not tried.
