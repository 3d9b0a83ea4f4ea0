# The output rises to the input during power-up

Found by reading the `startup` runs of a clean-clone `signoff run` of 2026-12-23 (schematic, drawn cells from extraction): with VIN ramped from 0 to its level in 10 us, EN tied to VIN and 0.1 mA of load, VOUT peaks at 1.797 V at tt, 1.619 V at ss_cold, 1.614 V at ss_hot and 1.721 V at ff_hot (1.590 and 1.636 V at 20 mA, tt and ff_hot), before it settles within 5 mV of 1.2 V. The `startup` row reads only the error at the end, so it passes; the `dc` samples show the same peaks. A load rated for 1.2 V would see the supply.

A run at tt and 0.1 mA with the inner nodes saved shows two throws:

1. The bias block's outputs need about 1.5 V of input, so the error amplifier comes alive at 9.5 us with VOUT at 0. It drives VG low and VOUT reaches 1.616 V at 10.0 us; the amplifier's pull-up then overshoots VG to 1.76 V and VOUT falls to 0.94 V at 11.0 us before it settles at 11.5 us.
2. The bias block's hold releases the current amplifier at 11.5 us. CAP, held at 0.06 V during the hold, recharges to 0.62 V over about 2 us, and the amplifier, with its gain of fifty, puts the recharge current into VG: VOUT reaches 1.754 V at 13.5 us. This is the throw that `modes` reads as about 175 mV at 20 mA; at 0.1 mA the pass device has a fiftieth of the transconductance, so the same charge moves VOUT much further.

The first throw is mended by a soft start in the error amplifier. A PMOS from IB (half of MB, 0.5 uA) charges CRAMP (1.5 pF) at about 0.33 V/us, and an NMOS driven from an inverted EN empties it while EN is low. RAMP drives the gate of a small PMOS beside each VREF-gated device (MF1, MC2, MAR and MOB), with the same source, drain and well. The lower gate of each pair takes the current, so the amplifier, the auxiliary sink and the one-shot all see the lower of RAMP and VREF, and VOUT follows RAMP up instead of VG being slammed. The ramp devices are a fiftieth of MF1 and MC2 and a fifth of MAR and MOB, so during the ramp VFB settles 130 to 150 mV above RAMP, while the auxiliary sink and the one-shot, whose ramp devices are relatively wider, see a lower level and stay quiet. At rest RAMP sits at VIN, above the sources of the ramp devices, so they carry no current, and the soft start draws nothing from the supply.

With the soft start, `signoff sim signoff/ldo.toml startup --corner C --samples 0` (schematic, drawn cells from extraction) reaches 1.199 V at 12.26 us at tt and 0.1 mA with no overshoot, against 1.616 V at 10.0 us before. When the amplifier wakes, VOUT still rises to 0.7 to 0.8 V at 0.1 mA ahead of the ramp at every corner, because VG has sunk below its rest level while the bias came up, and then it follows the ramp. The figures of every corner are in doc/design-runs.md, section Soft start.

The second throw is mended by the current amplifier that keeps stage 1 and its TGE loop biased in bypass and cuts only its output (doc/failures/bypass-output-cut.md). CAP now holds its level through the hold, so there is no recharge current for the amplifier to put into VG when the hold releases. `signoff sim signoff/ldo.toml startup --corner C --samples 0 --out build/s_startup_C` (schematic, drawn cells from extraction), with the peak of VOUT read from the bench's own output, reaches:

| corner | peak at 0.1 mA (V) | peak at 20 mA (V) |
|---|---|---|
| tt | 1.2077 | 1.2067 |
| ss_cold | 1.2033 | 1.2081 |
| ss_hot | 1.2149 | 1.2125 |
| ff_hot | 1.2170 | 1.2139 |

Each peak is the settled output plus less than 3 mV, so neither throw is left.
