# lipcaplessldo

lipcaplessldo is a capacitor-less 1.2 V low-dropout regulator for IHP SG13G2, built from sg13_hv MOS with the kit's rhigh, rppd and MIM devices. It runs from 1.5 to 1.98 V, regulates from 1.62 V, and drives 0.1 to 20 mA into at most 100 pF. Its supply rejection at 100 kHz is held by an adaptive feedforward enhancer: a MOS capacitor C_var from the input feeds a current amplifier with a gain of 50 whose output is injected at the pass gate, and a region detector steps C_var through four values as the pass device moves towards triode. The technique follows A Low-Quiescent-Current Capacitor-less LDO Using an Adaptive PSR Optimization Technique (Acta Electronica Sinica, 2022), section 3.2.

```
 VIN ──┬──────────────┬─────────────┬──────────────────┐
       │          cvar_bank      region_det ◄── VG,VOUT │
       │           C_var ◄──S1..S3──┘                   │
       │             │ CAP                              │
   ldo_bias ──IB──► cac ──────── I = 50 s C_var v_in ──►│VG
       │                                                │
       └──IB──► ldo_ea (VREF, VFB, VOUT via Cc) ──► VG ─► ldo_pass ─► VOUT ─► divider ─► VFB
```

## Results

The figures below come from the `signoff run signoff/ldo.toml` of the clean-clone CI run of 24 December (commit "Record the whole circuit with the shielded plates, the matched replica, the dead-zone sink kept off and the retimed dumps at every corner"). `cac_core` and `cvar_bank` are simulated from their extracted layouts, every other block from its schematic, with the kit's junction-area formulas and estimated wire loads. The output error rows are mean and 3 sigma of the 30 fixed mismatch samples of each corner, every sample giving a figure. Every row not met is on signoff/pending.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| rejection at 100 kHz at 0.1, 1, 10 and 20 mA, enhancer active (dB) | at most -30 | -51.2 | -44.3 | -40.4 | -49.6 |
| rejection at 100 kHz and 10 mA (dB) | at most -30 | -65.0 | -44.3 | -42.7 | -52.2 |
| enhancer gain at 1, 10 and 20 mA (dB) | at least 8 | 28.7, 30.1, 17.2 | 15.7, 10.0, 17.1 | 19.3, 12.8, 13.9 | 15.2, 18.2, 22.3 |
| phase margin, worst of eight loads from 0.1 to 20 mA, active and bypassed (deg) | at least 45 | 55.7 | 52.8 | 54.3 | 55.6 |
| TGE loop phase margin, worst C_var state (deg) | at least 45 | 70.2 | 72.9 | 71.7 | 69.0 |
| output error after start-up (mV) | within 36 | -2.3 | -6.4 | 3.6 | 6.4 |
| highest output error over the loads, mean and 3 sigma of mismatch (mV) | within 36 | 7.5 +/- 81.0 | 4.2 +/- 86.4 | 12.6 +/- 87.2 | 14.5 +/- 81.4 |
| lowest output error over the loads, mean and 3 sigma of mismatch (mV) | within 36 | 6.1 +/- 82.4 | 2.5 +/- 91.6 | 9.4 +/- 89.4 | 10.6 +/- 85.2 |
| undershoot, 0.1 to 20 mA in 500 ns (mV) | at most 200 | 151.7 | 135.6 | 187.2 | 184.5 |
| output at 1.5 V less output at 1.8 V, 20 mA (mV) | within 12 | | -1.57 | -1.64 | |
| ground current at 0.1 mA (uA) | at most 80 | 71.7 | | | |

Loads between those four were not run, and the rejection there can be poorer than this row, most just above the detector's second threshold where C_var has stepped to state 2. Every row is met at every corner except the output error under mismatch. Its spread is the current amplifier's class-A output (R14), about 27 to 30 mV sigma at VOUT, which the AC-coupled cut through Cs with a local servo is meant to remove; that cut has no operating point yet. The model rows are not built yet. Every mode change (`make modes`, same circuit, extracted core) stays within 25 mV at every corner, and the drawn cells sign off with `cac_gain` of 46.2 to 47.9 and `cvar_steps` of 1.38 to 1.39 (doc/design-runs.md, section Matched replica source and shielded plates).

The ports are those of the architecture, except that `cac_core` gives CREF to `cvar_bank` (ports VIN CAP CREF S1 S2 S3 VSS), because a deselected plate must sit at CAP's level and only the current amplifier knows it, and that `ldo_bias` takes BYP and gives the current amplifier BYPQ (ports VIN VSS EN IB_EA IB_CAC IB_DET BYP BYPQ), because the hold after EN is timed from the reference current. The xschem netlists are built by `make netlists` into build/netlist and are never committed. `ldo_bias`, `ldo_ea`, `ldo_pass`, `cac_core`, `cvar_bank` and `cvar_switch` are drawn as schematics to read; `region_det` is still placed as a grid of devices and will be redrawn.

## Use

Two commands set up and run everything on a fresh machine with the chip tools (ngspice, xschem, signoff and the IHP kit under PDK_ROOT):

| command | what it does |
|---|---|
| `make table` | the main job: builds the netlists and runs every whole-regulator bench once at tt, printing its figures |
| `make test` | what CI runs: the tests of the project's measurement code, then `signoff run` on every configuration in signoff/ (ldo.toml, cac_core.toml and cvar_bank.toml) |

`signoff` is the project's sign-off tool and must be installed; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, the list of rows and parts not met or not built yet, which CI prints.

Design runs too long for CI are make targets (`make modes`, `make cvar-sweep`, `make review-r1` to `make review-r13`, `make review-r23`); their results are recorded in doc/design-runs.md, and the design review's findings with the run that covers each in doc/design_review.rst. Each design failure met on the way has a note in doc/failures.

Every bench works on the whole regulator except `tge` and `ea_transfer`, which drive the current amplifier and the error amplifier alone with the bias block and an ideal source on the gate, and `cvar_steps` (signoff/cvar_bank.toml), which measures the bank alone from the AC current into a held CAP at 0.5, 0.65 and 0.8 V.

## Layout

`cvar_bank` is drawn in Magic by layout/cvar_bank.tcl from the kit's device generators; `make layout` writes build/layout/cvar_bank.gds and cac_core.gds (never committed) and `make layout-png` draws doc/cvar_bank_layout.png and doc/cac_core_layout.png. The units sit in one row of mirrored half sections (a dummy, the base and sections 1 to 3, then the same in reverse, and a dummy), each half one multi-finger device in its own n-well and guard ring, so that every section's two halves share a centroid; a section of odd count has halves one unit apart. Below them the three section switches are placed as one cell, each a row of devices with their own guard rings under a channel of metal3 tracks (a VSS track between each plate and its delayed join signal), and metal4 straps at the right join the tracks of each net. `cac_core` is drawn the same way by layout/cac_core.tcl in five device rows, with its matched mirrors split into equal halves placed A B B A between dummies, and its TA capacitor beside the straps. The two cells take 4265 and 11131 um2, 2.6 times the 0.006 mm2 that the architecture gives the whole core (listed in signoff/pending), because every device has a guard ring of its own and each row runs under a channel of its own. `signoff run signoff/cvar_bank.toml` and `signoff run signoff/cac_core.toml` check them (DRC, LVS, extraction, `cvar_steps` and `cac_gain` on the extraction, and in the bank a planted layout fault), and signoff/ldo.toml simulates the regulator with both extractions.

## Simulation set-up

Every deck runs with `method=gear reltol=1e-4` (a bare `gear` leaves ngspice on the trapezoidal rule; doc/failures/gear-never-on.md). The DC figures (`dc`, `line`, `iq`, `startup`, `modes`) come from transients that start from zero supply, so they need no operating point and every mismatch sample gives a figure: `dc` reads the output at the end of each 8 us stair of a load staircase after start-up, and `line` reads it after start-up at 1.8 V and after a ramp of 30 mV/us to 1.5 V at 20 mA. The AC benches and `step` start from operating points guessed in build/nodeset.inc, which `make netlists` writes with tools/nodesets.py: at each corner, enhancer active and bypassed, a start-up and a staircase through the eight loads of `loop` seed an operating point at each load, and the solved points become the guesses. A bench picks its guess by supply, by `nodeset_hot` (set from the temperature, since ss_cold and ss_hot share 1.62 V), by `guess_load` and by `guess_bypass` (doc/failures/operating-point-guesses.md). `tge` and `cac_gain`, which drive the current amplifier without the regulator around it, add 10 Gohm from each node to ground so that Newton's method finds their operating points at every corner.
