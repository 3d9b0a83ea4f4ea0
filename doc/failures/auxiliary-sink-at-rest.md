# The auxiliary sink conducts at rest and undoes the enhancer

The auxiliary pull-down of `ldo_ea` (XMAO, eight times MAD) conducts once the branch of MAF carries more than the dead-zone sink XMAS (38.7 um by 6 um, gated by RG). At ss_cold and tt that dead zone is close to zero, and the sink starts to conduct while the output is still within a few millivolts of nominal. The current amplifier's net DC current into VG then decides which side of that point the regulator settles on. With the replica source MSRC at 51.5 times MD1R, `cac_core` pushes 284 nA into VG at ss_cold and 124 nA at tt, the output settles 3.8 and 0.3 mV low, and the auxiliary sink carries 150 and 115 nA. While it conducts, the 100 kHz rejection with the enhancer active at ss_cold and 0.1 mA is -38.1 dB. With the sink's gate tied to VSS in the same deck it is -50.4 dB. At 49 times the amplifier drew current from VG instead, the output sat above the sink's threshold, and the improvement at ss_cold and 0.1 mA was 7.0 dB rather than -0.7 dB.

All figures come from copies of the run folders of `signoff sim signoff/ldo.toml psr`, `startup`, `loop` and `step` (`--samples 0`, extracted `cac_core` and `cvar_bank`, every other block from its schematic), run by hand in build/ratio and build/mas. The psr figures of the ratio sweep come from decks that `tb/review/source_ratio.py` writes. They solve each load in the state that the signoff run held, and at 51.5x they repeat it to 0.01 dB. Source ratios other than 51.5x are fingers of 0.5 um added beside MSRC or removed from the extracted netlist. Some operating points of the quick decks at ss_hot fell back to a transient op. None of the full copies did.

## Ratio sweep

Improvement over bypass at 0.1, 1, 10 and 20 mA, the auxiliary sink's current and the output error at 0.1 mA:

| ratio | ss_cold improvement (dB) | ss_cold sink (nA) | ss_cold error (mV) | tt improvement (dB) | tt sink (nA) | tt error (mV) |
|---|---|---|---|---|---|---|
| 47 | 4.4, 4.3, 1.8, 5.6 | 0.0 | 11.9 | | | |
| 48 | 5.6, 5.5, 2.7, 6.8 | 0.0 | 7.4 | | | |
| 49 | 7.0, 6.9, 4.0, 8.6 | 1.2 | 3.0 | 13.4, 12.6, 10.3, 6.7 | 0.2 | 7.6 |
| 50 | 1.1, 1.4, 2.2, 5.0 | 40.6 | -0.3 | 15.7, 14.1, 13.4, 10.4 | 13.2 | 3.5 |
| 50.5 | 0.1, 0.4, 1.6, 4.3 | 75.1 | -1.5 | 12.8, 12.0, 12.6, 11.1 | 40.2 | 2.0 |
| 51 | -0.4, 0.0, 1.2, 3.9 | 111.9 | -2.7 | 11.2, 10.8, 11.7, 11.1 | 75.8 | 0.8 |
| 51.5 | -0.7, -0.4, 0.9, 3.6 | 149.8 | -3.8 | 10.2, 9.9, 11.0, 10.8 | 114.9 | -0.3 |
| 52 | -0.9, -0.6, 0.7, 3.3 | 188.2 | -4.9 | 9.3, 9.1, 10.2, 10.5 | 155.7 | -1.3 |
| 51.5, sink's gate at VSS | 14.6, 14.5, 9.8, 16.5 | 0 | -7.9 | 24.3, 22.7, 24.4, 16.7 | 0 | -3.6 |

The operating points of the output stage hardly move over the sweep. At ss_cold the pull-up current changes by 1 % (13.885 to 13.751 uA), the cascode sources net5 and net6 by under 0.5 mV, and the amplifier's SRC and SNK nodes by under 4 mV. No device nears triode. At ss_hot the sink stays under 6 nA and at ff_hot under 62 nA over 49 to 52x, and the improvement there stays at 13.3 dB or more.

No fixed ratio serves every corner. Holding the sink off at ss_cold needs 49x or less, while an output error within 10 mV needs 50.5x or more at ff_hot (11.7 mV at 50x) and 50x or more at ss_hot (14.9 mV at 49x).

## Ripple through the replica

Below 49x the improvement at ss_cold falls again, although the sink is off. MSRC copies the 100 kHz current of its diode as well as its DC, because MD1R also charges its own node, whose extracted coupling includes 24.5 fF to D1, 17.8 fF to TA and 15.2 fF to VSS. The currents at 0.1 mA and 51.5x, per volt of supply ripple and positive into VG:

| corner | source | sink | net at the VG pin |
|---|---|---|---|
| ss_cold | 0.325 + 2.229j uA | -0.439 - 1.720j uA | -0.114 + 0.499j uA |
| tt | 0.290 + 2.106j uA | -0.361 - 1.518j uA | -0.072 + 0.579j uA |

Each 0.5 um finger of the source adds 1/103 of its current (21.6 nA at ss_cold). Going from 49x to 51.5x therefore raises the amplifier's output at 100 kHz by a fifth while its DC changes by 5 %. At 49x the output is short of current. With the sink off there, an extra 5 fF from VIN to CAP gives 15.1, 14.8, 8.7 and 14.3 dB at ss_cold.

## Changes within the current amplifier and the bank

None of these met the three rows at ss_cold:

| change at ss_cold | best at 10 mA (dB) |
|---|---|
| C_var from -15 to +40 fF at 51.5x (sink on) | 1.3 |
| 0.1 to 2.4 pF from D1R to VIN, 48 to 51.5x | 5.1 (800 fF, 50x) |
| 400 fF from D1 to VIN, 49x | 2.9 |

## Fix

Widening XMAS from 38.7 um to 41 um raises the dead-zone current by 6 % and keeps the auxiliary sink off at rest at every corner, with MSRC left at 51.5x. With 41 um the sink carries under 1.1 nA at rest and under 2 nA with 0.5 uA pushed into VG. With 1 uA pushed in it carries 50 to 183 nA, at 28 to 38 mV below nominal. With 38.7 um, 0.5 uA pushed into VG already gives 190 to 400 nA at 4 to 12 mV below nominal.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| improvement, 0.1, 1, 10, 20 mA (dB) | 24.2, 22.6, 24.3, 16.7 | 14.2, 14.0, 9.5, 16.1 | 19.7, 24.5, 13.7, 14.4 | 16.7, 16.2, 19.7, 27.9 |
| states held at 1, 10, 20 mA | 0, 0, 0 | 0, 0, 1 | 0, 1, 2 | 0, 0, 0 |
| worst active rejection (dB) | -50.6 | -43.8 | -40.9 | -50.6 |
| output error after start-up, 0.1 and 20 mA (mV) | -3.6, -4.6 | -7.9, -8.5 | 0.8, -1.6 | 3.8, 0.9 |
| worst phase margin (deg), 38.7 um | 41.2 | 48.9 | 54.3 | 46.8 |
| worst phase margin (deg), 41 um | 55.7 | 52.8 | 54.2 | 55.6 |
| undershoot (mV), 38.7 um | 148.2 | 132.6 | 185.2 | 180.9 |
| undershoot (mV), 41 um | 149.7 | 134.1 | 185.0 | 181.7 |

The psr figures come from full copies of the signoff run with its staircase, and the quick decks give the same to 0.01 dB. With the sink off, the bypassed rejection loses 2.7 to 5.1 dB at ss_cold, tt and ff_hot (at ss_cold -38.7 to -35.9 dB at 0.1 mA), and part of each improvement comes from the bypassed side. The active rejection itself gains 5.6 to 12.0 dB at ss_cold and 1.3 to 9.0 dB at tt. The worst phase margin at 38.7 um is that of the same loop copies before the change. At tt it is 41.2 degrees (0.1 mA, enhancer active), under the 45-degree row, and at ff_hot it is the 46.8 degrees recorded in Phase margin at ff_hot and 0.1 mA, bypassed. The conducting sink also costs margin at light load.

With the sink off, the ratio can be set for the output error alone. Quick decks with 41 um, improvement at ss_cold and the output error of the psr operating points over the four loads:

| ratio | ss_cold improvement (dB) | lowest improvement at tt, ss_hot, ff_hot (dB) | error, tt / ss_cold / ss_hot / ff_hot (mV) |
|---|---|---|---|
| 50.5 | 13.0, 12.8, 8.55, 14.6 | 14.2, 15.4, 19.3 | 0.8 to -0.1 / -3.6 to -4.2 / 6.4 to 4.0 / 9.1 to 6.0 |
| 51 | 13.7, 13.5, 9.1, 15.4 | 15.4, 14.5, 17.7 | -1.4 to -2.3 / -5.7 to -6.4 / 3.6 to 1.2 / 6.4 to 3.5 |
| 51.5 | 14.2, 14.0, 9.5, 16.1 | 16.7, 13.7, 16.2 | -3.6 to -4.6 / -7.9 to -8.5 / 0.8 to -1.5 / 3.8 to 0.9 |

At 51x every error stays within 6.4 mV, and the loop copies with 51x and 41 um read a worst phase margin of 55.7, 52.8 and 55.6 degrees at tt, ss_cold and ff_hot.

The sink at rest also clamped the negative output error under mismatch. Hand decks of the `dc` bench at ss_cold and 51.5x, with the kit's mismatch models and seeds 1 to 9, read a lowest error 1.0 to 11.7 mV lower with 41 um in the four seeds where the sink had conducted, and the same in the other five. The spread in both is that of the current amplifier's own mismatch (sigma 37 to 40 mV over the nine seeds), which already misses `output_error_high` and `output_error_low`. The 30-sample `dc` runs at every corner, `modes`, the crossings and a `signoff sim` with build/nodeset.inc rebuilt for the wider device were not run.

XMAS is now 41 um in xschem/ldo_ea.sch and MSRC 51 times MD1R in `cac_core`. The figures of the whole circuit with both, from `signoff sim` with build/nodeset.inc rebuilt, are in design-runs.md, section Matched replica source and shielded plates.
