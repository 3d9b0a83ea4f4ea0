# Taking bypass drew charge from VG through the source dump

In bypass the current amplifier's output is cut by a transmission gate from each cascode drain (SNKO, SRCO) into VG, and a dump on each drain (`MSRCD` to VSS, `MSNKD` to VIN) carries the branch current while the gates are open. Both dumps were switched by the gates' own lines, `MSRCD` by ONB and `MSNKD` by ON. ONB is the enable NAND's output and ON its inverted copy, so ONB rises 1 to 2 ns before ON falls.

Taking BYP threw VOUT up by 60.3 mV at tt and 67.1 mV at ff_hot at 20 mA, and by about 35 mV at 1 mA, against the 50 mV target.

## Cause

In that interval the source dump was already on while `MSRCTN` still conducted, with ON at 1.8 V and briefly lifted to 1.94 V by ONB's edge through the inverter. The dump pulled SRCO from 0.85 to 0.05 V and drew up to 112 uA from VG through the source gate. The sink dump comes on with ON, once the NMOS gates are off, so nothing offset that charge. VG fell by 17 mV within 1.5 ns of ONB's edge, and VOUT peaked about 7 ns later.

The parts below come from the `mode_throws` deck (extracted `cac_core` and `cvar_bank`, tt, BYP raised at 20 us), run by hand with a zero-volt source in series with each gate pair's VG terminal and with each dump. Charges are taken over the first 15 ns after the BYP edge, net of the current before it, with a positive sign for charge into VG.

| | 1 mA | 20 mA |
|---|---|---|
| VG before the edge (V) | 1.148 | 0.797 |
| source branch, `MSRCTN` and `MSRCTP` (fC) | -142 | -153 |
| sink branch, `MSNKTN` and `MSNKTP` (fC) | +34 | +31 |
| whole amplifier output (fC) | -109 | -119 |
| dip of VG (mV) | -21.3 | -17.0 |
| VOUT excursion (mV) | +35.0, 32 ns after the edge | +60.3, 18 ns after the edge |

Each branch figure also holds its own 8 uA that stops at the cut, about 30 fC in this window, and the two cancel, so the net is the source dump's draw through the closed gate. The charge hardly depends on the load, and the 10 fC more at 20 mA fits the source gate's larger overdrive at the lower VG. What grows with load is the pass device's transconductance, which turns a dip of the same size into more output current, so VOUT rises faster and further at 20 mA.

The DC current that the amplifier delivered into VG before the cut was 0.14 uA at tt and -0.01 uA at ff_hot. It changes the pass gate over microseconds and the loop takes it up, so it plays no part in the peak.

## Fix

The dumps now have their own lines, driven by eight minimum devices in the logic row of `cac_core`:

| line | drives | logic | devices |
|---|---|---|---|
| DUMP | `MSRCD` | ON nor BYPB | `MDN1` to `MDN4` |
| DUMPB | `MSNKD` | BYP nand DUMP | `MDA1` to `MDA4` |

When BYP rises, DUMP rises only after ON has fallen, and DUMPB falls after DUMP, so both dumps close after all four gates have opened. When BYP falls, DUMPB rises straight from BYP, and DUMP falls one gate after BYPB rises, ahead of ONB, which carries the 8 um of PMOS gate. With EN low the bias block holds BYPQ high, so both dumps stay on as before.

The lines cross mid-rail at these times after the edge of the BYP source (tt, 20 mA, extracted, `mode_throws` run by hand with the new lines saved):

| edge | BYPQ | BYPB | ONB | ON | DUMP | DUMPB |
|---|---|---|---|---|---|---|
| BYP rising (ns) | 7.0 | 8.9 | 10.5 | 12.1 | 13.7 | 15.2 |
| BYP falling (ns) | 7.4 | 9.4 | 11.0 | 13.3 | 10.4 | 8.8 |

Note that DUMP leads ONB by only 0.65 ns at release. Extra load on DUMP or a faster ONB would bring back a shorter overlap of the same kind, with the source dump drawing on VG through `MSRCTP`.

With the retimed dumps, the net charge into VG over the first 50 ns after BYP rises at 20 mA is -4 fC at tt (-123 fC before) and +1.5 fC at ff_hot, from `mode_throws` with the extracted cells. That sum covers the gates' channel and overlap charge, the swing of both drains to the rails through their wiring to VG (6.7 fF from SNKO and 5.2 fF from SRCO) and the BYPQ edge.

`signoff run signoff/cac_core.toml` ends at SIGNOFF PASS with zero DRC errors and an LVS match of 53 devices. `cac_gain` at 100 kHz reads 48.09, 47.85, 47.24 and 46.34 at tt, ss_cold, ss_hot and ff_hot (48.16, 47.89, 47.34 and 46.58 before). The cell grows from 9444 to 11131 um2, because the logic row is the widest row and is 23 um longer. Extracted wiring grows from 1026 to 1189 fF.

## Results

`signoff sim signoff/ldo.toml modes --corner C --samples 0`, extracted `cac_core` and `cvar_bank`, excursion of VOUT in mV. The columns before come from the same command on the previous cell.

| change | tt before | tt | ff_hot before | ff_hot |
|---|---|---|---|---|
| BYP high, 1 mA | +34.9 | +3.4 | +35.3 | -0.8 |
| BYP high, 20 mA | +60.3 | +3.1 | +67.1 | +1.9 |
| BYP low, 1 mA | -31.5 | -19.1 | -22.2 | +21.5 |
| BYP low, 20 mA | -33.7 | -21.3 | -36.4 | -22.2 |
| EN high, overshoot | +11.0 | +11.8 | +0.9 | +4.7 |
| EN low | +0.06 | +0.06 | +0.04 | +0.05 |
| detector steps on the slow ramp | none | none | none | none |

The same bench at the two slow corners, which also step the detector on the slow ramp:

| change | ss_cold before | ss_cold | ss_hot before | ss_hot |
|---|---|---|---|---|
| BYP high, 1 mA | +33.9 | +5.9 | +28.6 | +6.5 |
| BYP high, 20 mA | +47.8 | +5.2 | +35.5 | +5.9 |
| BYP low, 1 mA | -29.6 | -15.7 | -27.1 | -14.4 |
| BYP low, 20 mA | -31.6 | -19.9 | -31.9 | -21.0 |
| EN high, overshoot | +7.7 | +9.3 | +0.01 | +6.7 |
| EN low | +0.07 | +0.07 | +0.04 | +0.04 |
| detector steps on the slow ramp, worst | -3.5 (2 steps) | -3.3 (2 steps) | -4.8 (4 steps) | -4.6 (4 steps) |

The overshoot after EN rises is larger because the release is quieter. The bias block lets BYPQ fall while VOUT is still rising after the soft start (at 32.81 us at ff_hot, with VOUT 64 mV low). That release pulled VOUT down by 25 mV with the old cell and by 11 mV now, so VOUT reaches its level sooner and overshoots by 4.7 mV in place of 0.9 mV. This was read from a hand run of the EN event of the `modes` deck at ff_hot with both cells extracted. The other corners were not split, and their overshoot grows by 0.8 to 6.7 mV.

## Drains held near VG

Holding each drain near the level of VG in bypass was also tried, on the extracted cell with `signoff sim tb/review/throws.toml mode_throws --corner tt --samples 0`, and was not kept. An NMOS follower from VIN on DUMP held SNKO at 0.86 V, and a PMOS follower to VSS on DUMPB held SRCO at 1.20 V, against 0.80 V on VG. Taking BYP at 20 mA read +3.1 mV with the NMOS follower alone and +2.5 mV with both. Releasing read -29.7 and -26.6 mV, where the rail dumps give -21.3 mV. Once the dumps let go, the 8 uA branch currents move each drain by about a volt in the few nanoseconds before the gates close, whatever level the dump held, and the rail dumps leave two shares of opposite sign that partly cancel.
