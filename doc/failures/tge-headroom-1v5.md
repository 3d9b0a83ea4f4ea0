# The TGE loop had no headroom at 1.5 V, slow and cold

At ss, -20 C and 1.5 V the `tge` bench found a loop gain below one. The operating point (bench `tge`, state 0, gate held) showed why. The stage-1 diode `XMD1` (1 x 2 um at 0.16 uA) took 0.864 V, which left D1 at 0.636 V, while `XMTG` needs about 0.70 V on CAP to carry its 0.2 uA. The common-gate device `XMCG` was left with 8 mV across it, so the loop drove TA to 1.487 V, where the load `XMTL` had only 13 mV and lost its gain. At 1.62 V the same stack worked with little to spare: 69 mV across `XMCG` against a saturation voltage of 92 mV, and 110 mV across `XMTL` against 187 mV.

Two limits stack here. D1 must sit above CAP by the saturation voltage of `XMCG`, so VIN must cover V_SG of `XMD1`, that saturation voltage and V_GS of `XMTG`. TA is CAP plus V_GS of `XMCG`, whose threshold is raised about 0.18 V by its source sitting on CAP, and it must stay a saturation voltage below VIN.

Operating points at 1.5 and 1.62 V, ss_cold:

| change | CAP (V) | TA (V) | D1 (V) | V_DS of XMCG (mV) | V_SD of XMTL (mV) |
|---|---|---|---|---|---|
| none, 1.5 V | 0.629 | 1.487 | 0.636 | 8 | 13 |
| `XMTG` and `XMCREF` 8 x 1 um, 1.5 V | 0.619 | 1.449 | 0.637 | 17 | 51 |
| and `XMCG`, `XMCGR` 8 x 0.5 um, 1.5 V | 0.624 | 1.437 | 0.637 | 12 | 63 |
| and the stage-1 mirrors 1 um long, 1.5 V | 0.630 | 1.419 | 0.698 | 68 | 81 |
| the same, 1.62 V | 0.641 | 1.428 | 0.818 | 177 | 192 |

The wider `XMTG` lowers CAP (CREF falls from 0.701 to 0.647 V at 1.62 V), the wider `XMCG` lowers TA, and the 1 um mirrors (`XMD1`, `XMD1R`, `XMM20`, `XMSRC`, W/L doubled, area halved) cut V_SG of the diodes from 0.864 to 0.802 V. Only all three together gave the loop its gain back. With them `signoff sim tb/crossings.toml tge --samples 0` on the schematic reads a worst margin of 94.3 degrees at 2.15 MHz at ss_cold_1v5 and 78.9 degrees at ss_cold_1v62 (97.0 before), and all three are kept. At 1.5 V `XMTL` still runs below its saturation voltage, so the loop there has gain but little of it.

The mismatch run was not made. The shorter mirrors double the mismatch of the stage-1 ratios for the same V_T spread, which bears on the DC current that the amplifier puts into VG (`tb/review/cac_offset.sp`), and the lower CAP moves every C_var unit a little deeper into accumulation.
