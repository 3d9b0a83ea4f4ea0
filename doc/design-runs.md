# Design runs

These are the runs outside CI that the design review asks for, with what each printed. Every figure comes from the schematic (transistors, the kit's junction-area formulas, estimated wire loads). The sections up to Findings were run on the first whole-regulator cut; the section on the second cut was run on the error amplifier with its replica rest mirror and auxiliary sink and the accumulation-mode bank. Runs not yet made are named as such.

## CI

A clean-clone `CI=true HOME=$(mktemp -d) bash .ci/run` of the circuit with the shielded plates, the 51x replica source, the dead-zone sink kept off at rest and the retimed dumps was started at 07:21 UTC on 24 December on 8 cores and ended with exit 0 after 3212 s, against the 30-minute aim. The netlists, the drawn cells and the operating-point guesses took about 5 minutes and the 35 tests passed. `signoff run signoff/cac_core.toml` and `signoff run signoff/cvar_bank.toml` each ended SIGNOFF PASS, the bank's planted fault caught. `signoff run signoff/ldo.toml` ended SIGNOFF OPEN: its spec check took 1496 s and its planted fault 1487 s, running side by side, and the only rows that failed are the four on signoff/pending (both output error rows and the two model rows). Every one of the 120 `dc` samples gave a figure, and no bench printed the note of ngspice's transient fallback. The time of each bench was not read from this run; an earlier hand run put a `dc` sample at about 105 s, against the 15 s of CPU that the plan gives it (doc/failures/enb-timestep.md). The figures are those of the README's table.

The output error under mismatch, mean and 3 sigma over 30 samples, is 7.5 +/- 81.0 mV at tt, 4.2 +/- 86.4 at ss_cold, 12.6 +/- 87.2 at ss_hot and 14.5 +/- 81.4 at ff_hot for the highest error over the loads. Its 3 sigma was 52 to 61 mV in the run that the README gave before the drawn core. Part of the difference is the auxiliary sink, which then conducted near nominal and clamped the low side in four of nine hand seeds at ss_cold (doc/failures/auxiliary-sink-at-rest.md); what else moved it was not run.

A clean-clone `bash .ci/run` of the circuit with the one-shot pull-down, the start-up hold and the detector's raised third threshold was started at 22:11 UTC on 8 cores. The netlists and the operating-point guesses took about 15 minutes (every load solved at every corner and mode), the 35 tests passed, `signoff run signoff/cac_core.toml` and `signoff run signoff/cvar_bank.toml` each ended SIGNOFF PASS (the bank's planted fault caught in 4 s), and 30 minutes in, the spec check of signoff/ldo.toml had run 44 of its 120 `dc` samples and was still in `psr`, so its verdict and the total time are not recorded here. `loop` now takes its operating points from ngspice's transient fallback, which makes each point several minutes long, so this CI is well over its 30-minute aim.

The whole `bash .ci/run` on a clean clone of the second cut took 370 s on 8 cores: both configurations ended SIGNOFF OPEN and the planted fault was caught in 24 s. The spec check of signoff/ldo.toml took 233 s, with 120 `dc` samples from transients, `loop` at eight loads in both modes and `psr` at four corners. Before it, the first cut's run took 655 s (R9): 584 s for the spec check, with 120 `dc` samples and `psr` at four corners as the longest parts, and 50 s for the planted fault. The verdict was SIGNOFF OPEN. Measured per run, `psr` took 37 to 50 s at tt against its 60 s budget, while some `dc` mismatch samples took up to 55 s against 10 s, because their operating points fall back to stepping (see doc/failures/operating-point-guesses.md).

## C_var sweep

`make cvar-sweep` (run with Cc at 3.75 pF) sweeps the total C_var by an ideal capacitor added beside the bank, in whatever state the detector holds, and fits the null of the 100 kHz rejection. The table gives the optimum C_var in fF at 0.1, 1, 10 and 20 mA and the rejection floor at the null.

| corner, supply | 0.1 mA | 1 mA | 10 mA | 20 mA | floor (dB) |
|---|---|---|---|---|---|
| tt, 1.8 V | 22.5 | 22.6 | 24.1 | 26.4 | -58.5 to -59.2 |
| tt, 1.62 V | 22.7 | 23.0 | 27.0 | 34.6 | -57.6 to -58.8 |
| ss_hot, 1.8 V | 22.6 | 22.8 | 24.7 | 28.1 | -53.2 to -53.7 |
| ss_hot, 1.62 V | 22.9 | 23.3 | 28.9 | no null from 6 to 50 fF | -52.9 to -53.5 |

The runs at tt and 1.98 V, at ss_hot and 1.98 V and at all three supplies of ss_cold had not finished after 12 minutes each, because their operating points fall back to stepping with the guesses of other supplies, and were stopped; they have no figures yet. At ss_hot, 1.62 V and 20 mA the bank meter read zero, so that point is suspect as well as unfitted.

The base section was set from the tt row: 11 units (24.1 fF), within 7 % of the optimum from 0.1 to 10 mA at tt. The sections add 4, 6 and 8 units (states of 24.1, 32.9, 46 and 64 fF, 1.36 to 1.40 apart). The detector thresholds are still those of its first cut (K near 0.6, 0.87 and 1.17 against the pass device's overdrive); they are not yet set from this sweep, which is listed in signoff/pending with the corners.

## Findings

| finding | run | result |
|---|---|---|
| R1 | `step` at every corner in CI (`make review-r1` at tt) | with Cc at 3.75 pF: undershoot 208 mV at tt, 179 at ss_cold, 257 at ss_hot, 274 at ff_hot, peak gate sink 24.8, 24.4, 29.0 and 26.3 uA, and the pass current (supply current less its rest value) meeting the load 47.5 ns after the step starts at tt. With Cc at 3 pF: 238, 205, 298 and 318 mV, and at tt a peak sink of 22.0 uA and 54.5 ns. The row is missed. |
| R2 | `make review-r2` (Cc from 1 to 6 pF, `loop` at tt) | phase margin at 0.1, 1, 10 and 20 mA: 19.2, 52.5, 97.2, 105.2 deg at 1 pF; 38.4, 70.4, 65.9, 72.8 at 2 pF; 51.6, 54.7, 50.1, 57.8 at 3 pF; 55.8, 43.1, 42.6, 50.8 at 4 pF; 53.5, 35.6, 38.1, 46.7 at 5 pF; 48.9, 30.6, 35.2, 44.1 at 6 pF. Light load wants more Cc and the middle loads less; the worst margin peaks at 3 pF, where Cc now is (it was 3.75 pF, 43.7 deg). The undershoot at tt grew from 208 to 238 mV with it. |
| R3 | `make review-r3` (VIN 1.4 to 2.0 V at ss_cold and ff_hot) | at 20 mA, the least margin of V_SD over its saturation voltage among the tails, followers, common-gate devices, mirrors and output devices of `ldo_ea`. At ss_cold it is 68 to 76 mV (the pull-down mirror) from 1.5 to 2.0 V, with the tails 129 mV or more; at 1.4 V the pull-down cascode is 45 mV into triode. At ff_hot it is 92 to 93 mV (the pull-up mirror) from 1.5 to 2.0 V, and 19 mV at 1.4 V. The point at ss_cold and 1.8 V found no operating point. |
| R4, R5 | `psr` at every corner in CI | worst rejection -53.8 dB at tt, -41.9 at ss_cold, -43.2 at ss_hot, -48.9 at ff_hot; enhancer gain at 10 mA 6.8 dB at ss_cold, where the detector is still in state 0, and 16 dB or more elsewhere. The load ramped in 0.5 mA steps is not run yet. |
| R6 | `make review-r6` (current amplifier alone, gate at its 20 mA level, 30 mismatch seeds) | 29 samples printed: DC current into the gate of mean +181 nA and sigma 886 nA, from -1.45 to +2.05 uA. With no servo this misses the 150 nA budget at 3 sigma by far. The run at the 0.1 mA gate level printed no sample. |
| R7 | `make review-r7` (divider alone, 30 seeds) | output error of mean -0.34 mV and sigma 2.30 mV, 6.9 mV at 3 sigma against the 6 mV budget. |
| R8 | `dc` over 30 samples at every corner in CI | 63 of 120 samples find no operating point, so the rows have no figure. |
| R9 | the whole CI | 655 s, above. |
| R10 | `loop` and `tge` in CI | with Cc at 3 pF the phase margin is 50.1 deg at tt (51.6, 54.7, 50.1 and 57.8 at 0.1, 1, 10 and 20 mA), 48.9 at ss_cold, 50.3 at ss_hot, 48.5 at ff_hot; TGE margin 80.1 deg at tt and at least 78.9 at every corner. |
| R11 | `make review-r11` (C_var swept at tt) | the floor near the optimum is -58.5 to -59.2 dB from 0.1 to 20 mA, so the in-phase conductance at the gate leaves more than 20 dB of improvement. |
| R12 | `psr` at tt in CI | -59.6 dB at 10 mA, below the -40 dB stretch. |
| R13 | `make review-r13` (amplifier output current against input error, gate held at VIN - 0.65 V) | at ss_cold -5.91, -1.89, -0.39, +0.37, +1.12, +2.61 and +6.21 uA for -100, -30, -10, 0, +10, +30 and +100 mV; at ff_hot -5.70, -1.69, -0.43, +0.20, +0.83, +2.09 and +6.00 uA. Single-valued and monotonic at both corners; each point is an operating point of its own, not a sweep in both directions. |
| C1 | `psr` in CI | every load reached from below and from above held state 0 at tt, and 20 mA held state 2 from every side at ss_cold; start-up at 20 mA left S1 high after 30 us, which no operating point holds, so the figure uses state 0 (doc/failures/psr-state-not-held.md). |

## Second cut

### Cc with the new error amplifier

Cc set on copies of the netlists as in `make review-r2`, error amplifier with the replica rest mirror, the first bank, tt unless named. Phase margin is the worst of the eight loads of `loop`, active and bypassed; undershoot from `step`.

| Cc | worst margin (deg) | where | undershoot (mV) |
|---|---|---|---|
| 3 pF | 41.1 | 0.1 mA, bypassed | 217 |
| 3.5 pF | 48.0 | 0.1 mA, bypassed | 201 |
| 4 pF | 46.1 | 5 mA, bypassed | 188 |
| 4 pF, ss_cold | 43.1 | 3 mA, bypassed | |
| 4 pF, ss_hot | | | 234 |
| 5 pF | 40.0 | 3 mA, bypassed | 170 |

Light load wants more Cc and the middle loads less, as in the first cut, and the undershoot falls as Cc grows. Cc is 3.5 pF, where `loop` at ss_cold reads 47.2 degrees (3 mA, bypassed). The undershoot row needs the bounded-charge sink rather than more Cc.

### Enhancer with the new blocks

`psr` with each combination of error amplifier and bank, improvement at 0.1, 1, 10 and 20 mA in dB and the worst active rejection.

| amplifier, bank | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| first, first (landed before) | 17.8, 18.5, 24.0, 19.1; -53.8 | 9.0, 9.0, 6.8, 10.1; -41.9 | 15.3 to 21.5; -43.2 | 13.8 to 19.5; -48.9 |
| first, accumulation | 17.4, 18.1, 23.7, 19.6; -53.7 | 7.0, 6.8, 5.3, 7.6; -40.4 | 20.2, 20.1, 17.9, 18.6; -46.5 | 9.2, 9.3, 11.0, 13.9; -44.4 |
| replica rest mirror, first | 10.8, 11.5, 13.6, 11.4; -50.1 | 5.2, 5.0, 3.3, 6.0; -40.7 | 15.6, 15.8, 15.9, 4.9; -31.8 | not run |
| replica rest mirror, accumulation (landed) | 10.6, 11.3, 13.6, 11.7; -50.3 | 3.3, 3.2, 2.0, 4.0; -39.1 | 15.5, 15.5, 16.9, 6.8; -33.7 | see CI |

The accumulation-mode bank is about 12 % smaller at ss_cold than at tt, and the new amplifier lowers the improvement at every corner while it lowers the bypassed rejection by about 5 dB. The C_var values and thresholds were set for the first cut and must be reset from `make cvar-sweep` with the new blocks; until then `enhancer_*` at ss_cold and ss_hot are open.

### Error amplifier alone

Bias block, error amplifier and pass device, no current amplifier, an operating point at each load. Nominal output error in mV at 0.1, 1 and 10 mA: tt +1.36, +1.28, +1.12; ss_cold +0.61, +0.55, no operating point; ss_hot +3.06, +2.85, +2.57; ff_hot +1.79, +1.51, +1.30 (the first amplifier read -8.3, -9.8, -8.0 and -6.2 mV at 0.1 mA on the same deck). `tb/review/ea_offset.sp` at tt over 30 seeds, from a start-up transient at 1 mA: mean +3.74 mV, sigma 4.09 mV, from -2.68 to +12.67 mV. The auxiliary sink, with VG held, is zero at rest, rises at 67 to 88 uS against a G_m at rest of 50 to 75 uS, tops out at 9 to 13 uA, and starts at 38 to 45 mV of error (measured before its last trim).

### C_var bank alone

`signoff sim signoff/cvar_bank.toml cvar_steps` with CAP held at 0.5, 0.65 and 0.8 V: states of 23.9, 33.4, 46.6 and 63.4 fF at tt (0.65 V), 20.6 to 54.8 fF at ss_cold and 26.9 to 71.1 fF at ff_hot; adjacent ratios 1.36 to 1.40 and a lag of at most 0.04 degrees at 100 kHz. A select puts 0.33 to 0.36 fC into a held CAP at tt and ss_cold, a deselect -0.09 to -0.18 fC.

### Mode changes

`make modes` (excursion of VOUT in mV at each change; the ramp goes from 0.1 to 20 mA and back in 100 us each way):

| change | ss_cold | ss_hot |
|---|---|---|
| BYP high, 1 mA and 20 mA | -3.4, -3.0 | -8.2, -7.7 |
| BYP low, 1 mA and 20 mA | +112.2, +113.7 | +118.3, +139.7 |
| EN low, 20 mA, largest rise | 0.0 | 0.0 |
| EN high, 20 mA, overshoot | 90.3 | 84.9 |
| detector steps on the ramp | 2 steps, worst -2.2 (highest state 1) | 4 steps, worst -2.2 (highest state 2) |

With the deselected plates held at CREF each detector step now moves VOUT by about 2 mV (48 to 73 mV in the first cut). Releasing BYP still throws VOUT up by more than 100 mV, because bypass still cuts the current amplifier's first stage, and EN rising overshoots by 85 to 90 mV; both miss the 50 mV target. The runs at tt and ff_hot stopped with 'timestep too small' in the bias block, at its EN inverter during start-up (tt) and at its core when EN rose again (ff_hot), as some `dc` samples do (doc/failures/start-up-after-an-analysis.md). An earlier run at tt, before the new error amplifier and bank, gave +122.7 and +128.7 mV at BYP release and 116.9 mV at EN rising.

## Drawn bank

`signoff run signoff/cvar_bank.toml` on layout/cvar_bank.tcl: zero DRC errors, LVS match, 4265 um2, 963 fF of extracted wiring in all, of which 104 fF on CAP and 7.8 fF from CAP to VIN. `cvar_steps` on the extraction reads a smallest step of 1.328 at ss_cold (1.327 to 1.332 over the corners; the schematic gave 1.36). The first drawing, with full-width tracks, put 166 fF on CAP and 23 fF of it to VIN (doc/failures/core-wiring-on-cap.md).

`psr` with the extracted bank and every other block from its schematic (`signoff sim signoff/ldo.toml psr`), improvement at 1, 10 and 20 mA in dB and the worst active rejection:

| corner | improvement | worst rejection (dB) |
|---|---|---|
| tt | 8.0, 12.0, 16.3 | -48.3 |
| ss_cold | -3.7, -3.5, 1.9 | -34.0 |
| ff_hot | 4.6, 6.3, 8.9 | -42.6 |

`signoff sim signoff/ldo.toml cvar_sweep` with the extracted bank (C_var swept by an ideal capacitor beside the bank, in the state the detector holds) places the null of the 100 kHz rejection as follows, with the bank's own value in the state held:

| corner | 0.1 mA | 1 mA | 10 mA | 20 mA |
|---|---|---|---|---|
| tt, 1.8 V | 22.6 fF (bank 26.5) | 22.8 fF (26.5) | 24.3 fF (26.5) | 26.8 fF (26.5) |
| ss_cold, 1.62 V | 50 fF or more (23.4) | 50 fF or more (23.4) | 50 fF or more (23.4) | above 36 fF (39.8), the run stopped at 36 fF with no operating point |

At tt the base state is 17 % above the null at light load and on it at 20 mA, where the detector still holds state 0, so one base of about 10 units would serve tt from 0.1 to 20 mA. At ss_cold the null lies at twice the tt value or more at every load while the detector still holds state 0, so the current amplifier's injection needs about twice the C_var there; the null at -54 to -58 dB shows that the cancellation itself still works. The present states and thresholds cannot serve both corners; the detector holds state 0 at both corners from 0.1 to 10 mA. These runs simulated `cac_core` from its schematic. The sweep with both drawn cells at every corner, and the cause of the ss_cold optimum, are in the next section.

## C_var states with both drawn cells

These runs simulate `cvar_bank` and `cac_core` from their extractions and the other blocks from their schematics, each at its corner's own supply (tt 1.8 V, ss_cold and ss_hot 1.62 V, ff_hot 1.98 V). `signoff sim signoff/ldo.toml cvar_sweep --corner C --samples 0` reaches each load on the staircase of `psr`, holds the state reached in the operating point, and fits the null from the complex ripple at three values of the sweep capacitor (the ripple is linear in C_var to within 1e-4 at every point but one). A test current into VG splits the null into the current needed at the gate (given over 50, as the C_var an ideal amplifier would need) and the gain that the current amplifier reaches in the circuit, from the current through C_var to the current into VG. The runs took 15.6, 21.1, 25.5 and 5.4 minutes at tt, ss_cold, ss_hot and ff_hot.

| corner | load (mA) | state held | bank (fF) | optimum (fF) | floor (dB) | gain | needed over 50 (fF) |
|---|---|---|---|---|---|---|---|
| tt | 0.1 | 0 | 26.5 | 27.7 | -44.3 | 48.6 | 27.7 |
| tt | 1 | 0 | 26.5 | 27.9 | -44.5 | 48.6 | 27.8 |
| tt | 10 | 0 | 26.5 | 29.3 | -44.6 | 48.5 | 29.2 |
| tt | 20 | 0 | 26.5 | 31.8 | -44.5 | 48.5 | 31.5 |
| ss_cold | 0.1 | 0 | 23.4 | 59.9 | -76.5 | 39.2 | 46.7 |
| ss_cold | 1 | 0 | 23.4 | 60.2 | -75.7 | 39.2 | 46.9 |
| ss_cold | 10 | 0 | 23.4 | 64.6 | -64.3 | 39.1 | 50.2 |
| ss_cold | 20 | 1 | 39.7 | 72.6 | -65.7 | 39.1 | 56.4 |
| ss_hot | 0.1 | 0 | 25.0 | 28.5 | -38.1 | 47.8 | 28.4 |
| ss_hot | 1 | 0 | 25.0 | 28.8 | -38.2 | 47.8 | 28.7 |
| ss_hot | 10 | 1 | 42.1 | 34.9 | -37.4 | 47.7 | 34.5 |
| ss_hot | 20 | 2 reached, 3 held | 62.4 | 52.7 | -36.2 | not valid | not valid |
| ff_hot | 0.1 | 0 | 29.3 | 28.6 | -40.8 | 49.1 | 29.0 |
| ff_hot | 1 | 0 | 29.3 | 28.4 | -41.0 | 49.1 | 28.8 |
| ff_hot | 10 | 0 | 29.3 | 29.2 | -41.1 | 49.0 | 29.5 |
| ff_hot | 20 | 0 | 29.3 | 30.5 | -40.9 | 49.0 | 30.9 |

At ss_hot and 20 mA the staircase left state 2 and the operating point settled in state 3, and its three ripple values are not on a line (a bend of 6 %), so the detector is taken to have settled differently in the three ac runs and the point is not valid. At ss_cold, 10 mA reached from above left state 1, and the operating point settled in state 0 again. The points at 1.62 and 1.98 V off the corners' own supplies were not run: the operating-point guesses exist only at each corner's supply, and earlier runs there fell back to stepping for more than 12 minutes a point.

The bank sits within 5 % of the optimum at tt and ff_hot from 0.1 to 10 mA, and within 13 % at ss_hot up to 1 mA. There the improvement is held by the floor and not by C_var. The floor is the ripple left in quadrature with the injected current, and it comes mostly from the current amplifier. The current needed at VG carries a quadrature part of 3.8 fF over 50 at tt with the enhancer active against -1.3 fF with its output cut, and the amplifier lags by 7.0 degrees at tt, 9.4 at ss_hot and 8.4 at ff_hot at 100 kHz (the plan asks for under 3). Even at the exact optimum the improvement at tt would be 4.1 dB at 1 mA (bypassed -40.4 dB against a floor of -44.5 dB).

`signoff sim signoff/ldo.toml cvar_need --corner C --samples 0` gives the current needed at VG with BYP high, at 1 and 20 mA, and the detector's levels with the enhancer active:

| corner | needed over 50, output cut, 1 and 20 mA (fF) | bypassed rejection, 1 and 20 mA (dB) | VG less VTRIG, 1 and 20 mA (mV) |
|---|---|---|---|
| tt | 18.5, 22.3 | -40.4, -38.4 | 527, 177 |
| ss_cold | 17.4, 28.1 | -38.8, -34.9 | 358, 20 |
| ss_hot | 18.9, 36.4 | -32.4, -26.8 | 328, -88 |

The gate alone needs the same 17 to 19 fF at 1 mA at all three corners, so the pass device and its gate do not move the ss_cold optimum. The current amplifier does, as doc/failures/cvar-ss-cold-optimum.md records: at ss_cold its CAP input carries 18.5 % of the supply ripple (0.9 % at tt, 1.3 % at ss_hot, 1.0 % at ff_hot), the same with or without C_var, which cuts its gain in the circuit to 39.2, and switching its output in adds the equivalent of 29.5 fF to the current needed (9.3 fF at tt). At 1 mA VG is 358 mV above VTRIG at ss_cold and 177 mV above it at tt and 20 mA, so no threshold can give ss_cold at 1 mA a larger state than tt at 20 mA. The C_var counts (base 12, sections 5, 7 and 9) and the first two thresholds were left as they were: the sweep gives no set of states 1.35 to 1.4 apart that lifts a missed row, as doc/failures/cvar-states-not-changed.md sets out.

`psr` at ss_hot then held state 3 at 20 mA from every side, with -24.5 dB of rejection against -26.8 dB bypassed, which missed `main_psr`. The third comparator's units are now 5 um long instead of 10 um (k from 1.32 to 1.87), and 20 mA at ss_hot holds state 2 (doc/failures/ss-hot-third-state.md, which also records the wider units that were tried first). `signoff sim signoff/ldo.toml psr --corner C --samples 0` with both drawn cells, improvement at 0.1, 1, 10 and 20 mA, states held at 1, 10 and 20 mA, and the worst active rejection:

| corner | improvement (dB) | states | worst rejection (dB) | detector |
|---|---|---|---|---|
| tt | 3.6, 4.0, 4.5, 4.3 | 0, 0, 0 | -42.8 | first cut |
| ss_cold | -5.2, -5.0, -4.2, 0.2 | 0, 0, 1 | -33.1 | first cut |
| ss_hot | 5.1, 5.3, 5.8, -2.3 | 0, 1, 3 | -24.5 | first cut |
| ss_hot | 5.1, 5.3, 5.8, 5.7 | 0, 1, 2 | -32.5 | third threshold raised |
| ff_hot | 3.2, 3.2, 3.7, 4.0 | 0, 0, 0 | -40.9 | third threshold raised |

`main_psr` is met at every corner, and every `enhancer_*` row is missed at every corner. The runs at tt and ss_cold with the shorter units had not finished when this was written, so those two rows come from the first cut, in which the third comparator stayed low at every load at both corners. The earlier figures at tt (8.0, 12.0 and 16.3 dB, section 'Drawn bank') simulated `cac_core` from its schematic and the bias block before its last cut. Which of the two lowered the floor was not run.

`signoff sim signoff/ldo.toml modes --corner ss_hot --samples 0` with the third threshold raised by the wider units (the same k as the units kept, and the ramp never reaches state 3): the slow ramp makes 4 detector steps, the highest state is 2, and the worst step moves VOUT by -44.8 mV (s0 to s1 at 59.7 us; s1 to s2 -42.7 mV; the steps down 5.6 and 5.8 mV), under the 50 mV target. The same run reads 167.0 and 184.7 mV at BYP release and 87.5 mV at EN rising, which miss the target as before.

## Crossings

`make crossings` runs each block's shortest bench from its schematic at slow MOS, -20 C and 1.5 and 1.62 V (ss_cold_1v5, ss_cold_1v62), fast MOS, 105 C and 1.62 V (ff_hot_1v62), and with the passives against the transistors at 1.8 V and 27 C (ss MOS with bcs, ff MOS with wcs). It was run on the netlists before the drawn `cac_core` (same devices).

| bench | ss_cold_1v5 | ss_cold_1v62 | ff_hot_1v62 | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| `startup`, output error at 0.1 mA (mV) | 4.0 | 3.9 | 13.3 | 7.4 | 7.3 |
| `ea_transfer`, gate current at 0, +10, +100 mV (uA) | -0.12, 0.79, 4.44 | -0.03, 0.72, 4.79 | -0.06, 0.55, 4.62 | -0.03, 0.75, 5.54 | -0.23, 0.65, 4.64 |
| `tge`, worst margin (deg) | loop gain below one | 97.0 | 79.0 | 79.9 | 79.8 |
| `cac_gain` at 100 kHz | no operating point | 48.7 | 49.3 (at 3.9 mA) | no operating point | 49.3 (at 2.4 mA) |
| `cvar_steps`, smallest step | 1.358 | 1.358 | 1.360 | 1.360 | 1.360 |

The TGE loop of the current amplifier has no gain at slow MOS, -20 C and 1.5 V, so the enhancer stops working there; 1.5 V is inside the input range, though every rejection row is judged from 1.62 V. It is not mended yet and is kept in signoff/pending as a case. The `cac_gain` bench holds the gate at a level chosen per corner of the lock, so at the crossings it finds no operating point (ss_cold_1v5, ss_bcs) or runs at another load (ff_hot_1v62 at 3.9 mA, ff_wcs at 2.4 mA); its figures there say only that the gain stays near 49.

`make crossings` was run again with the current amplifier that stays biased in bypass (schematic of every block, on the netlists of `make netlists`), after the configuration took the `rshunt=1e12` option that signoff/cac_core.toml already had, without which `cac_gain` found no operating point at ss_cold_1v5, ss_cold_1v62 and ss_bcs (ngspice's last iterate held NaN in the bias block). `cac_gain` at those three corners comes from `signoff sim tb/crossings.toml cac_gain --corner ss_cold_1v5,ss_cold_1v62,ss_bcs` with the option, the rest from `make crossings` before it.

| bench | ss_cold_1v5 | ss_cold_1v62 | ff_hot_1v62 | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| `startup`, output error at 0.1 mA (mV) | 5.0 | 5.2 | 17.2 | 9.9 | 8.7 |
| `ea_transfer`, gate current at 0, +10, +100 mV (uA) | -0.01, 0.68, 4.22 | -0.03, 0.71, 4.54 | -0.09, 0.52, 4.38 | -0.05, 0.70, 5.21 | -0.22, 0.65, 4.44 |
| `tge`, worst margin (deg) | 94.3 | 78.9 | 74.2 | 74.8 | 75.5 |
| `cac_gain` at 100 kHz | 48.4 (at 0.06 mA) | 48.6 (at 1.0 mA) | 49.1 (at 3.9 mA) | 48.4 (at 0.32 mA) | 49.2 (at 2.4 mA) |
| `cvar_steps`, smallest step | 1.358 | 1.358 | 1.360 | 1.360 | 1.360 |

Every block now works at every crossing: the TGE loop has gain at ss_cold_1v5, and no crossing misses a row's limit (`startup` within 36 mV, `tge_stability` at least 45 degrees, `cac_gain` 45 to 55, `cvar_steps` at least 1.2), so no crossing is kept in signoff/pending. The gate of `cac_gain` is still held at the level of the nearest locked corner, so its load moves from 0.06 to 3.9 mA across the crossings.

## One-shot pull-down and Cc buffer

The error amplifier now has a bounded-charge pull-down on VG beside the auxiliary sink. A PMOS pair compares VFB with VREF, with 6.2 kOhm of rppd in the source of the VFB-gated device and 8 uA of tail from IB, so it balances when VFB is 25 mV below VREF (half the tail across the resistor). Because IB is the sum of the bias block's rising and falling branches, both referred to rppd, that drop follows only the resistor's 170 ppm/K. A PMOS cascode with its gate on VSS keeps the large input device's drain off the mirror output, and one common-source stage drives a NOR gate whose second input is a timer capacitor. The gate's output switches a 28 uA mirror onto VG until the timer charges (about 20 ns), and the timer bleeds for about 500 ns before the next pulse is allowed. At rest the pulse is low and the sink carries no current, so G_m is that of the input stage alone. The Cc buffer's rest was raised from 10 to 15 uA (the replica from 2 to 3 uA) for the light-load margin at ff_hot, with the pull-down rest source 0.4 % narrow to hold the output error (doc/failures/phase-margin-ff-hot-light-load.md). The earlier attempts are in doc/failures/one-shot-late-and-heavy.md.

With VG held by a source and VFB ramped (a block deck of bias and amplifier on a copy of the netlist, not part of the project), the threshold reads 25.7 mV at tt, 26.1 at ss_cold, 27.2 at ss_hot and 24.9 at ff_hot. On a ramp of 5 mV/ns the pulse starts 9 to 11 ns after the crossing and lasts 19.2, 21.7, 21.9 and 17.4 ns. A second dip 300 or 600 ns after an 80 ns dip draws no pulse. The spread over mismatch was not simulated. By hand the pair and its mirror give about 1.5 mV sigma, so at 3 sigma the threshold spans about 20.4 to 31.7 mV over the corners, and the high end at ss_hot is over the 30 mV of the plan.

`signoff sim signoff/ldo.toml step --corner C --samples 0 --out build/final/step_C`, schematic with the drawn cells from extraction:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| undershoot (mV) | 155.2 | 138.6 | 191.7 | 188.6 |
| overshoot after the step (mV) | 3.0 | 7.7 | 0.6 | 2.3 |
| peak gate sink (uA) | 86.5 | 80.3 | 73.9 | 92.7 |
| pass current meets the load (ns) | 35.6 | 34.9 | 40.2 | 39.4 |
| ringing in the last microsecond, peak to peak (mV) | 0.0 | 0.0 | 0.0 | 0.0 |

The undershoot row (200 mV) is met at every corner. The design target of 170 mV is missed at ss_hot and ff_hot, because the pulse starts about 10 ns after VFB crosses the threshold, close to the minimum, and a larger or longer pulse overshoots at tt. The peak gate sink includes a spike of under 1 ns while the switch charges its source node. Before the change the figures were 201, 173, 251 and 258 mV.

`signoff sim signoff/ldo.toml loop --corner C --samples 0 --out build/final/loop_C`, worst of the sixteen points:

| corner | worst margin (deg) | where | points not measured |
|---|---|---|---|
| tt | 48.7 | 0.1 mA, bypassed | 0.3 mA active (no operating point); bypassed 2 to 20 mA, the run was stopped unfinished |
| ss_cold | 52.7 | 5 mA, bypassed | none |
| ss_hot | | | not run |
| ff_hot | 46.8 | 0.1 mA, bypassed | bypassed 3 mA (no operating point); bypassed 5 to 20 mA, the run was stopped unfinished |

The ss_cold run was made with `-D netlist=build/exp/fin4/netlist --out build/exp/fin4/loop_ss_cold`, a netlist that equals the committed one device for device. Every margin read at tt and ff_hot comes from an operating point that Newton's method found, and the loads read at ff_hot cover the light-load point that held the row (44.5 degrees before). The rest of the margins were 58 degrees or more at ff_hot and 55.6 or more at tt. Neither run gives the row a figure, because `loop` stops counting once one operating point fails. The new nodes of the one-shot have no guesses in build/nodeset.inc, which was made before them, and tb/loop.sp now guesses only the comparator output and the pulse, so the guesses must be rebuilt (`make netlists`) before `loop` is trusted at every corner. Before the change the worst margins were 48.0, 47.2, 49.1 and 44.5 degrees.

`signoff sim signoff/ldo.toml dc --corner tt --samples 0` reads 5.10, 4.87, 4.46 and 4.25 mV at 0.1, 1, 10 and 20 mA, against 4.95, 4.79, 4.49 and 4.33 mV before the change. The settled level after `step` moved by -0.05 mV at tt, +0.7 mV at ff_hot and +2.2 mV at ss_hot, because the trim of the pull-down rest source holds at tt only. `tge` at tt, which contains no error amplifier, reads 72.9 degrees in its worst state (S3) with the drawn current amplifier from extraction. The ground current was not rerun. The one-shot adds about 10.5 uA at rest (tail 8, second stage 0.5, sink bias 2) and the Cc buffer and its replica about 6 uA, so about 73 uA is expected at tt against the 80 uA row.

## Start-up hold

`tb/review/bias_edges.sp` (bias block alone, tt, run by hand in build/review/bias_edges with the kit's .spiceinit), with the hold current at 90 nA: BYPQ falls 8.7 to 8.9 us into the 10 us supply ramp and 1.59 to 1.77 us after EN rises, at -20, 27 and 105 C. The hold current was then halved to 45 nA, which was not rerun on this deck.

`signoff sim signoff/ldo.toml modes --corner tt --samples 0` with the 45 nA hold and both drawn cells from extraction: the start-up at 20 mA settles at 1.204 V with no overshoot, and BYPQ falls about 5.5 us after EN, where VOUT is thrown up by 175 mV, as at BYP release (180 and 187 mV at 1 and 20 mA), because bypass still turns the current amplifier off. The same bench at tt on the schematic, with a current amplifier that keeps stage 1 biased in bypass and cuts its output by transmission gates, read 36 mV at EN rising and 20 mV at BYP release at 1 mA (a copy outside main, `--schematic`); that cut was not taken, because `psr` found no operating point with it.

## Soft start

The error amplifier now starts from a ramp. MRAMP (0.5 uA from IB) charges CRAMP (1.5 pF) from the moment the bias comes up, and MRESET empties it while EN is low. RAMP drives a small PMOS beside each VREF-gated device (a fiftieth of MF1 and MC2, a fifth of MAR and MOB), so the amplifier, the auxiliary sink and the one-shot all follow the lower of RAMP and VREF. At rest RAMP sits at VIN and the ramp devices are off. The first sizes and the others tried are in doc/failures/soft-start-input-load.md.

`signoff sim signoff/ldo.toml startup --corner C --samples 0 --out build/startup_C`, schematic with both drawn cells from extraction, 0.1 mA and 20 mA. The first throw is read from the wake of the amplifier to the start of CAP's recharge after the bias block's hold, and the peak is the highest VOUT of the whole run. Times are from the start of the 10 us input ramp.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| amplifier wakes (us) | 9.83 | 11.37 | 10.76 | 8.26 |
| RAMP passes 0.6 V (us) | 12.09 | 13.88 | 13.56 | 10.48 |
| hold released, CAP recharge starts (us) | 11.06, 12.27 | 12.94, 14.34 | 12.02, 13.29 | 9.07, 10.05 |
| VOUT in the first 0.5 us after the wake, 0.1 mA (V) | 0.776 | 0.679 | 0.766 | 0.761 |
| first throw, 0.1 mA (V) | 1.199 | 1.200 | 1.183 | 1.127 |
| first throw, 20 mA (V) | 1.198 | 1.200 | 1.169 | 1.114 |
| first throw before, 0.1 mA (V) | 1.616 | 1.613 | 1.612 | 1.686 |
| peak, 0.1 mA (V) | 1.797 | 1.619 | 1.614 | 1.724 |
| peak, 20 mA (V) | 1.590 | 1.513 | 1.466 | 1.637 |
| `startup` end error, 0.1 and 20 mA (mV) | 5.10, 4.25 | 1.44, 0.71 | 12.58, 10.33 | 13.10, 10.68 |

The first throw stays below 1.26 V at every corner. At tt and ss_cold VOUT arrives at 1.2 V with the ramp and stays there until the recharge, and at ss_hot and ff_hot the recharge starts while the ramp is still rising. The one-shot gave no pulse during any ramp. When the amplifier wakes, VOUT still rises to about 0.7 to 0.8 V at 0.1 mA ahead of the ramp, because VG has sunk below its rest level while the bias came up, and it then falls back onto the ramp. The peaks are the second throw (the current amplifier released by the hold) and are the same as before the soft start, within 3 mV.

The row "before" comes from the same bench on the netlist without the soft start (`-D netlist=build/base/netlist`, the committed schematic before this change). At tt it is the figure of doc/failures/power-up-overshoot.md. The end errors before were 1.44 and 0.71 mV at ss_cold, 12.58 and 10.34 mV at ss_hot and 13.10 and 10.68 mV at ff_hot, the same to 0.01 mV, so the rest level is not moved.

`signoff sim signoff/ldo.toml step --corner tt --samples 0 --out build/step_tt` with the soft start reads 155.4 mV of undershoot, 3.02 mV of overshoot, 4.25 mV settled, a peak gate sink of 86.8 uA and the pass current meeting the load after 36.1 ns. The same bench without the soft start (`-D netlist=build/base/netlist`, with the same build/nodeset.inc) reads 155.2 mV, 3.02 mV, 4.25 mV, 86.5 uA and 35.6 ns. `step` was not run at the other corners.

`signoff sim tb/crossings.toml ea_transfer --corner ss_cold_1v5 --samples 0` (slow MOS, -20 C and 1.5 V, where the ramp devices have the least gate drive to keep them off) gives the same gate current at -100, -30, -10, 0, 10, 30 and 100 mV of error with and without the soft start to within 1 nA (-12.25, -3.67, -0.74, -0.01, 0.68, 1.92 and 4.22 uA). The run without it was made by hand in a copy of the run folder with the earlier `ldo_ea` netlist. `signoff sim signoff/ldo.toml iq --corner tt --samples 0` reads 71.82 uA of ground current with and without the soft start. `loop`, `psr`, `dc`, `line` and `modes` were not rerun. Because RAMP now follows EN, `modes` will also see the soft start at EN rising.

## Current amplifier core

In bypass `cac_core` now keeps its bias mirrors, stage 1 and the TGE loop running from EN alone (an EN inverter gives ENB), and only the output is cut. Each cascode drain (SNKO, SRCO) reaches VG through a transmission gate, and a dump on the same drain takes the branch current while BYP is high, so CAP, the mirrors and the cascode gates keep their levels. For the 1.5 V crossing the TGE device and its CREF copy are 8 x 1 um, the common-gate pair 8 x 0.5 um, and the stage-1 diodes and their 21x and 49x copies 1 um long instead of 2 um (doc/failures/tge-headroom-1v5.md). The schematic was redrawn wired and the drawing follows it. Figures marked extracted simulate the drawn `cac_core` and `cvar_bank` from their extractions, every other block from its schematic.

`signoff sim signoff/ldo.toml modes --corner CORNER --samples 0`, extracted, excursion of VOUT in mV. The first column repeats Mode changes above (schematic, amplifier off in bypass); the two earlier cuts are described in doc/failures/bypass-output-cut.md, and the second was dropped because the regulator ran at 1.951 V in bypass at ff_hot and 0.1 mA.

| change | before, ss_cold / ss_hot | cascode gates cut | dumps on SNK and SRC, ss_cold | landed, ss_cold | landed, ss_hot |
|---|---|---|---|---|---|
| BYP high, 1 mA | -3.4 / -8.2 | -4.4 / -6.3 | -12.3 | +35.7 | +29.7 |
| BYP high, 20 mA | -3.0 / -7.7 | -5.3 / -5.7 | -14.6 | +50.0 | +36.0 |
| BYP low, 1 mA | +112.2 / +118.3 | -188.2 / -173.4 | +27.2 | -27.7 | -24.2 |
| BYP low, 20 mA | +113.7 / +139.7 | -185.9 / -167.7 | -41.3 | -57.3 | -83.3 |
| EN high, 20 mA, overshoot | 90.3 / 84.9 | not run | 102.2 | 95.4 | 66.8 |
| detector steps on the ramp, worst | -2.2 / -2.2 | not run | -51.3 | -50.0 | -57.0 |

These runs were made before the bias block's start-up hold, the one-shot pull-down and the detector's raised third threshold came in, and were not repeated with them. Releasing BYP at 20 mA still misses the 50 mV target at both corners, as does the overshoot when EN rises, and the detector steps at ss_cold and ss_hot have grown from about 2 mV to 50 to 57 mV for a reason not yet found. None of the three is mended. `modes` at ff_hot was not run, and the run at tt follows below.

`signoff sim signoff/ldo.toml tge --corner CORNER --samples 0`, extracted, worst margin in degrees over the four C_var states:

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| drawn cell before this work | 72.9 | 95.1 | 74.5 | 71.9 |
| landed | 68.9 | 71.7 | 70.5 | 67.8 |

The margin falls most at ss_cold, where the loop before had little gain. At the crossings (`signoff sim tb/crossings.toml tge`, schematic) the loop now has gain at ss_cold_1v5, with a worst margin of 94.3 degrees at 2.15 MHz, and 78.9 degrees at ss_cold_1v62 (97.0 before). The other crossings were not rerun.

`signoff run signoff/cac_core.toml` ended SIGNOFF PASS: zero DRC errors, an LVS match, 9444 um2 (8840 before) and 1026 fF of extracted wiring, and `cac_gain` at 100 kHz of 48.16 at tt, 47.89 at ss_cold, 47.34 at ss_hot and 46.58 at ff_hot against 45 to 55. The phase at 100 kHz is -2.8 to -4.6 degrees, beyond the architecture's 3 degrees at tt, ss_cold and ss_hot. The second cut (dumps on SNK and SRC) had read 48.68, 47.92, 47.96 and 47.59.

After the guesses for the drawn cells' nets and the 5 ns step limit came in, the same circuit was run again with build/nodeset.inc rebuilt for it (`make netlists layout`, which solved every load at every corner, active and bypassed, with no load left to the staircase's voltages). `signoff run signoff/cac_core.toml` first failed at tt with a gain of 0.42, because the bias block's start-up hold left `cac_gain` with no operating point there, and ended SIGNOFF PASS with the same four gains once the bench guessed the hold capacitor (doc/failures/cac-gain-hold-guess.md).

`signoff sim signoff/ldo.toml psr --corner tt --samples 0 --out build/psr_tt`, extracted, took 9.9 minutes. Every operating point converged by Newton's method from the guesses, with no gmin or source stepping and no transient fallback. The detector held state 0 at every load.

| load (mA) | active (dB) | bypassed (dB) | improvement (dB) |
|---|---|---|---|
| 0.1 | -53.9 | -40.7 | 13.2 |
| 1 | -52.9 | -40.5 | 12.4 |
| 10 | -49.9 | -39.7 | 10.2 |
| 20 | -45.2 | -38.6 | 6.6 |

`main_psr_tt`, `psr_10ma`, `psr_10ma_stretch`, `enhancer_1ma` and `enhancer_10ma` are met at tt, and `enhancer_20ma` is missed by 1.4 dB. The bypassed figures are those of the drawn cell before this work to within 0.2 dB, so the gain of 6 to 9 dB comes from a lower floor with the enhancer active. Which change lowered it was not run. The C_var sweep, which split the floor before (section C_var states with both drawn cells), was not rerun with this cell.

`signoff sim signoff/ldo.toml psr --corner ss_cold --samples 0 --out build/psr_ss_cold`, extracted, took 9.8 minutes, again without stepping or the fallback. The detector held state 0 up to 10 mA and state 1 at 20 mA.

| load (mA) | active (dB) | bypassed (dB) | improvement (dB) |
|---|---|---|---|
| 0.1 | -45.7 | -38.8 | 6.9 |
| 1 | -45.5 | -38.6 | 6.9 |
| 10 | -41.2 | -37.3 | 4.0 |
| 20 | -51.0 | -35.1 | 15.9 |

`main_psr`, `psr_10ma`, `psr_10ma_stretch` and `enhancer_20ma` are met at ss_cold, and `enhancer_1ma` and `enhancer_10ma` are missed by 1.1 and 4.0 dB. Before, ss_cold read an improvement of -5.2, -5.0, -4.2 and 0.2 dB and a worst of -33.1 dB, because CAP carried 18.5 % of the supply ripple there and the C_var null moved to 60 to 73 fF. Whether the TGE loop's new gain at ss_cold is what lowered that share was not run.

`signoff sim signoff/ldo.toml modes --corner tt --samples 0 --out build/modes_tt`, extracted, took 16.5 minutes with no transient fallback. Excursion of VOUT in mV:

| change | 1 mA | 20 mA |
|---|---|---|
| BYP high | +33.2 | +59.3 |
| BYP low | -27.1 | -32.7 |
| EN high, overshoot | | +22.5 |
| EN low | | +0.05 |

With the whole amplifier off in bypass, the drawn cell read +180 and +187 mV at BYP release at tt, and the start-up was thrown up by 175 mV when BYPQ fell (section Start-up hold). The slow ramp made no detector step at tt (state 0 throughout). Releasing BYP and raising EN now meet the 50 mV target at tt, and taking BYP at 20 mA misses it by 9.3 mV. Its cause was not looked into.

`signoff sim signoff/ldo.toml modes --corner ss_cold --samples 0 --out build/modes_ss_cold_new`, extracted, took 20.9 minutes with no transient fallback:

| change | 1 mA | 20 mA |
|---|---|---|
| BYP high | +32.3 | +46.6 |
| BYP low | -25.8 | +116.0 |
| EN high, overshoot | | +14.9 |
| EN low | | +0.07 |

The slow ramp made 2 detector steps (highest state 1), the worst moving VOUT by -50.2 mV. With the start-up hold the EN overshoot fell from 95.4 to 14.9 mV, but releasing BYP at 20 mA now throws VOUT up by 116.0 mV, where the run before the hold read -57.3 mV. Its cause was not looked into. Note that 20 mA is the one load at ss_cold where the detector holds state 1.

`signoff sim signoff/ldo.toml startup --corner tt --samples 0 --out build/startup_tt`, extracted, reads an output error of 7.6 mV at 0.1 mA and 6.7 mV at 20 mA after start-up, inside the 36 mV row, in 2.7 minutes. None of the run logs of `psr`, `modes` and `startup` at tt, or of `psr` and `modes` at ss_cold, contains 'Transient op' or 'timestep too small'.


## Every corner with the current amplifier that stays biased

These runs simulate the circuit of the section above (drawn `cac_core` and `cvar_bank` from their extractions, every other block from its schematic) with build/nodeset.inc rebuilt by `make netlists layout`, one bench at one corner each: `signoff sim signoff/ldo.toml BENCH --corner C --samples 0 --out build/s_BENCH_C`. None of their logs contains 'Transient op' or 'timestep too small'.

`loop`, phase margin in degrees at each load, enhancer active and bypassed. Each corner took about 51 s.

| load (mA) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.1 | 59.3 / 48.8 | 63.3 / 60.4 | 65.3 / 64.0 | 57.4 / 46.8 |
| 0.3 | 70.8 / 68.9 | 66.7 / 66.3 | 68.5 / 68.6 | 72.4 / 70.9 |
| 1 | 64.8 / 64.4 | 59.3 / 59.2 | 60.3 / 60.3 | 71.4 / 71.3 |
| 2 | 60.1 / 59.8 | 55.3 / 55.2 | 56.0 / 56.1 | 66.3 / 66.2 |
| 3 | 57.9 / 57.7 | 53.6 / 53.6 | 54.6 / 54.6 | 63.6 / 63.5 |
| 5 | 56.0 / 55.8 | 52.9 / 52.7 | 54.6 / 54.4 | 61.0 / 61.0 |
| 10 | 55.7 / 55.5 | 55.7 / 55.5 | 60.7 / 60.0 | 59.5 / 59.4 |
| 20 | 60.4 / 60.0 | 69.4 / 69.0 | 84.7 / 82.6 | 61.6 / 61.3 |

`phase_margin` (at least 45 degrees) is met at every corner, with a worst of 48.8, 52.7, 54.4 and 46.8 degrees. The 48-degree target is missed at ff_hot only, at 0.1 mA with the enhancer bypassed, where the margin was 46.8 degrees before this cell as well (doc/failures/phase-margin-ff-hot-light-load.md).

`step`, 0.1 to 20 mA in 500 ns, in mV, with the peak sink of VG and the time at which the pass current meets the load:

| corner | undershoot | overshoot after the step | settled error | ringing at the end | gate sink peak (uA) | pass meets load (ns) | state at the end | run time (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 159.0 | 2.6 | 6.7 | 0 | 86.0 | 37.0 | 0 | 106 |
| ss_cold | 141.1 | 6.2 | 2.4 | 0 | 79.4 | 34.7 | 1 | 86 |
| ss_hot | 195.2 | 0.5 | 12.4 | 0 | 74.3 | 40.6 | 2 | 132 |
| ff_hot | 194.0 | 2.4 | 13.9 | 0 | 93.3 | 39.1 | 0 | 123 |

`undershoot` (at most 200 mV) is met at every corner. The 170 mV target is missed at ss_hot and ff_hot, by 25 and 24 mV, and overshoot stays under its 50 mV target at every corner.

`tge`, worst margin over the four C_var states: 68.9, 71.7, 70.5 and 67.8 degrees at tt, ss_cold, ss_hot and ff_hot, as in the section above. `line` at 20 mA, output at 1.5 V less output at 1.8 V: -1.51 mV at ss_cold (1.2032 and 1.2017 V) and -1.39 mV at ss_hot, against 12 mV. `startup`, output error after start-up at 0.1 and 20 mA: 7.6 and 6.7 mV at tt, 3.0 and 2.4 at ss_cold, 14.9 and 12.4 at ss_hot, 17.0 and 13.9 at ff_hot. At ss_hot and ff_hot the nominal error is above the 10 mV that the design review asks of nominal `dc`. Its cause was not looked into, and it is not mended.

The power-up peak of VOUT, read from `startup`'s own output, is 1.203 to 1.217 V at every corner and both loads, so the second throw of doc/failures/power-up-overshoot.md is gone with this cell.

`signoff sim signoff/ldo.toml modes --corner C --samples 0 --out build/s_modes_C`, extracted, at ss_hot and ff_hot (about 13 minutes each, no transient fallback), with tt and ss_cold from the section above. Excursion of VOUT in mV:

| change | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| BYP high, 1 mA | +33.2 | +32.3 | +26.8 | +33.4 |
| BYP high, 20 mA | +59.3 | +46.6 | +33.7 | +65.8 |
| BYP low, 1 mA | -27.1 | -25.8 | -22.3 | +34.5 |
| BYP low, 20 mA | -32.7 | +116.0 | +84.6 | -34.9 |
| EN high, overshoot | +22.5 | +14.9 | +0.01 | +4.5 |
| EN low | +0.05 | +0.07 | +0.04 | +0.05 |
| detector steps on the slow ramp, worst | none | -50.2 | -58.3 | none |

At ss_hot the ramp stepped from state 0 to 1 at 59.0 us (-58.3 mV), 1 to 2 at 91.1 us (-55.4 mV), and back down at 188.0 and 217.0 us (-7.3 and +7.6 mV). The steps up and the release of BYP at 20 mA at the two slow corners, the only places where a section of C_var is joined to CAP, are the largest throws, which points at the charge that a section's switch puts into CAP, multiplied by the amplifier's gain of 50; that has not been measured. Taking BYP at 20 mA at tt and ff_hot misses the target by 9 to 16 mV, for a reason not looked into.

## Matched replica source and shielded plates

Four changes follow the section above, each with its note:

| change | cell | note |
|---|---|---|
| a VSS track between each section's plate and its delayed join signal | `cvar_bank`, drawn | doc/failures/section-join-plate-coupling.md |
| the replica source at 51 times its diode instead of 49 times | `cac_core`, drawn | doc/failures/cac-replica-source-short.md |
| the dead-zone sink XMAS widened from 38.7 to 41 um, so that the auxiliary pull-down stays off at rest | `ldo_ea` | doc/failures/auxiliary-sink-at-rest.md |
| the output dumps driven by their own lines, on only while both transmission gates are open | `cac_core`, drawn | doc/failures/bypass-dump-overlap.md |

`signoff run signoff/cac_core.toml` ended SIGNOFF PASS with all four: zero DRC errors, an LVS match, 11131 um2 (9444 before, the logic row of the dumps being the widest row), and `cac_gain` at 100 kHz of 47.91, 47.72, 46.96 and 46.19 at tt, ss_cold, ss_hot and ff_hot. Its options now carry 10 Gohm from each node to ground instead of 1 Tohm, because at tt Newton's method found no operating point and the transient fallback left the gate's 1 MH feed charged with the gate at 2.2 V. That lowers the gain by 0.3 % (47.88 to 47.74 at ss_cold). `signoff run signoff/cvar_bank.toml` ended SIGNOFF PASS with the shield, `cvar_steps` 1.380 to 1.389 and its planted fault caught.

The runs below simulate both drawn cells from their extractions and every other block from its schematic, with build/nodeset.inc rebuilt by `make netlists layout`: `signoff sim signoff/ldo.toml psr startup loop step tge line iq --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out build/review/final/all`. Their logs contain no 'timestep too small'. Only `tge` fell back to the transient op, at tt, ss_cold and ff_hot, as it had since the drawn amplifier came in. Its deck now carries 10 Gohm from each node to ground, which lets Newton's method finish at every corner and reads about 1 degree more margin. The `tge` figures below come from that deck (`--out build/review/final/tge`).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| enhancer improvement at 0.1, 1, 10 and 20 mA (dB) | 28.4, 28.7, 30.1, 17.2 | 16.0, 15.7, 10.0, 17.1 | 16.0, 19.3, 12.8, 13.9 | 15.5, 15.2, 18.2, 22.3 |
| states held at 1, 10 and 20 mA | 0, 0, 0 | 0, 0, 1 | 0, 1, 2 | 0, 0, 0 |
| worst rejection at 100 kHz at 0.1, 1, 10 and 20 mA, enhancer active (dB) | -51.2 | -44.3 | -40.4 | -49.6 |
| rejection at 10 mA (dB) | -65.0 | -44.3 | -42.7 | -52.2 |
| phase margin, worst of sixteen points (deg) | 55.7 | 52.8 | 54.3 | 55.6 |
| TGE loop margin, worst C_var state (deg) | 70.2 | 72.9 | 71.7 | 69.0 |
| output error after start-up, 0.1 and 20 mA (mV) | -1.4, -2.3 | -5.7, -6.4 | 3.6, 1.2 | 6.4, 3.4 |
| undershoot, 0.1 to 20 mA in 500 ns (mV) | 151.7 | 135.6 | 187.2 | 184.5 |
| overshoot after the step (mV) | 13.7 | 12.3 | 0.8 | 13.3 |
| gate sink peak (uA) | 86.0 | 79.6 | 73.7 | 92.6 |
| ringing at the end (mV) | 0 | 0 | 0 | 0 |
| output at 1.5 V less output at 1.8 V, 20 mA (mV) | -1.20 | -1.57 | -1.64 | -1.09 |
| ground current at 0.1 mA (uA) | 71.7 | 65.9 | 66.6 | 79.5 |

Every row of signoff/ldo.toml that these benches feed is met at every corner, the enhancer rows for the first time. The nominal error is within the design review's 10 mV at every corner. The 48-degree phase-margin target is met everywhere, since the auxiliary sink conducting at rest had also cost margin at 0.1 mA. The 170 mV undershoot target is missed at ss_hot and ff_hot by 17 and 14 mV. The ground current at ff_hot, 79.5 uA, sits next to the 80 uA that the specification sets at typical alone.

`signoff sim signoff/ldo.toml modes --corner C --samples 0 --out build/review/final/modes_C`, extracted core, excursion of VOUT in mV:

| change | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| BYP high, 1 mA | +3.0 | +5.7 | +6.2 | -3.4 |
| BYP high, 20 mA | +3.0 | +5.9 | +3.1 | -2.9 |
| BYP low, 1 mA | -18.2 | -14.7 | -13.2 | +25.0 |
| BYP low, 20 mA | -20.8 | -19.4 | -19.7 | -21.3 |
| EN high, overshoot | +14.0 | +11.3 | +6.8 | +6.5 |
| EN low | +0.06 | +0.07 | +0.05 | +0.05 |
| detector steps on the slow ramp, worst | none | -4.1 (2 steps, highest state 1) | -4.7 (4 steps, highest state 2) | none |

Every mode change is within the 50 mV target at every corner. Before the shield, releasing BYP at 20 mA threw VOUT by +116.0 mV at ss_cold and +84.6 mV at ss_hot and the detector steps by -50.2 and -58.3 mV; before the retimed dumps, taking BYP at 20 mA threw it by +60.3 mV at tt and +67.1 mV at ff_hot. The overshoot when EN rises grew by 1 to 7 mV with the dumps, because the amplifier's release after the start-up hold no longer dips VOUT.

Two intermediate states were run on the way and are kept in the notes: the replica source at 50.5x with the narrow dead-zone sink (phase margin and enhancer gain at ss_cold in doc/failures/cac-replica-source-short.md), and the ratio sweep from 47 to 52x with the sink on and off (doc/failures/auxiliary-sink-at-rest.md). The 30 mismatch samples of `dc` at every corner come from the CI run below.

## Main command

`make table` on a fresh clone with an empty HOME, after every target that runs signoff/ldo.toml was made to build the drawn cells (doc/failures/table-without-layout.md), ran from 08:46 to 08:55 UTC on 24 December and exited 0. It built the netlists, both layouts and the operating-point guesses, then ran `dc`, `psr`, `loop`, `startup`, `step`, `iq`, `line` and `tge` at tt with no mismatch, drawn cells from their extractions. Every row it prints is met, each figure that the CI run also gives the same to the last digit, and none of its benches printed the note of ngspice's transient fallback.

After that CI run the dump drive of `cac_core` was redrawn with wires. Its netlist is the same but for the names of two series nodes, and `signoff run signoff/cac_core.toml` ended SIGNOFF PASS. `signoff sim signoff/ldo.toml psr loop step tge startup line --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out build/review/redraw` then gave every row the same worst figure as the CI run, with no transient fallback. `dc` over its 120 samples was not rerun on that tree.

With the schematic's finger counts set to the layout's (doc/failures/schematic-finger-widths.md), `signoff sim signoff/ldo.toml psr loop step tge startup --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out build/review/fingers` gave every row the same worst figure as the CI run, with no transient fallback. `make crossings` then read an output error after start-up of -7.1, -6.3, 5.4, -2.0 and -2.2 mV, a TGE margin of 74.8 degrees or more and `cac_gain` of 47.8 to 48.8 at ss_cold_1v5, ss_cold_1v62, ff_hot_1v62, ss_bcs and ff_wcs, so every block works at every crossing. `dc` over 120 samples was not rerun on this tree.
