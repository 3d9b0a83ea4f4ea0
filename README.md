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

The figures below come from the schematic: every block as transistors, with the kit's junction-area formulas and estimated wire loads, in `make signoff` (`signoff run signoff/ldo.toml`) of the commit that set Cc to 3.5 pF. The output error rows are mean and 3 sigma of 29 or 30 of the 30 fixed mismatch samples of each corner; three to six samples stop at the bias block's EN inverter during start-up, which is not mended yet (doc/failures/start-up-after-an-analysis.md). Every row not met is on signoff/pending.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| rejection at 100 kHz, worst of 0.1 to 20 mA, enhancer active (dB) | at most -30 | -50.3 | -39.1 | -33.7 | -43.9 |
| rejection at 100 kHz and 10 mA (dB) | at most -30 | -53.4 | -39.4 | -47.2 | -45.3 |
| enhancer gain at 1, 10 and 20 mA (dB) | at least 8 | 11.3, 13.6, 11.7 | 3.2, 2.0, 4.0 | 15.5, 16.9, 6.8 | 5.9, 7.6, 10.4 |
| phase margin, worst of eight loads from 0.1 to 20 mA, active and bypassed (deg) | at least 45 | 48.0 | 47.2 | 49.1 | 44.5 |
| TGE loop phase margin, worst C_var state (deg) | at least 45 | 79.9 | 97.0 | 82.0 | 77.8 |
| output error after start-up (mV) | within 36 | 6.8 | 3.9 | 11.5 | 12.8 |
| output error, mean and 3 sigma of mismatch (mV) | within 36 | 6.4 +/- 52.5 | 3.8 +/- 58.5 | 7.6 +/- 60.9 | 10.2 +/- 53.1 |
| undershoot, 0.1 to 20 mA in 500 ns (mV) | at most 200 | 201 | 173 | 251 | 258 |
| output at 1.5 V less output at 1.8 V, 20 mA (mV) | within 12 | | -0.10 | -0.05 | |
| ground current at 0.1 mA (uA) | at most 80 | 56.8 | | | |

The table predates the drawn core, the one-shot pull-down and the detector's raised third threshold. Since then `signoff sim signoff/ldo.toml step` (drawn cells from extraction) reads an undershoot of 155, 139, 192 and 189 mV at tt, ss_cold, ss_hot and ff_hot, and `psr` with both drawn cells reads a worst rejection of -42.8, -33.1, -32.5 and -40.9 dB and an enhancer gain of 3 to 6 dB at tt, ss_hot and ff_hot and below zero at ss_cold (doc/design-runs.md, sections One-shot pull-down and Cc buffer, and C_var states with both drawn cells). With the current amplifier that stays biased in bypass, `psr` reads a worst rejection of -45.2 dB at tt and -41.2 dB at ss_cold, and an enhancer gain of 12.4, 10.2 and 6.6 dB at 1, 10 and 20 mA at tt and 6.9, 4.0 and 15.9 dB at ss_cold (section Current amplifier core); ss_hot and ff_hot were not rerun with it. The output error's spread is the current amplifier's class-A output (R14), which its AC-coupled cut will remove. The enhancer rows at ss_cold, ss_hot and ff_hot wait for the C_var states and thresholds to be reset with the new error amplifier and bank (doc/design-runs.md, section Second cut). The bank alone (`signoff run signoff/cvar_bank.toml`, schematic) steps by 1.36 to 1.40 at tt, ss_cold and ff_hot.

## Ports

| pin | function |
|---|---|
| VIN | input, 1.5 to 1.98 V |
| VOUT | regulated output, 1.2 V |
| VREF | 0.6 V reference |
| EN | enable, VIN-level logic; low turns every block off with the pass gate at VIN |
| BYP | enhancer bypass, VIN-level logic; high takes the current amplifier out and leaves its output high-impedance |
| VSS | ground |

## Blocks

| cell | view | function |
|---|---|---|
| `ldo` | spice/ldo.spice | top level, wire loads, loop probe at the pass gate |
| `ldo_bias` | xschem | beta multiplier (rppd) with start-up, a threshold-referred branch, EN power-down, three 1 uA sinks, and BYPQ, which holds the current amplifier's output cut for a few microseconds after EN |
| `ldo_ea` | xschem | push-pull error amplifier with a cross-coupled common-gate input and class-AB tails, rest currents at VG set by a replica of the output stack, Cc of 3.5 pF into the pull-down cascode with a 15 uA buffer, an auxiliary sink that stays off at rest behind its dead zone, a bounded-charge one-shot pull-down (about 28 uA for 20 ns once VFB is 25 mV low, set by rppd, re-armed after about 500 ns), and a soft start (a 0.33 V/us ramp beside each VREF-gated input, reset while EN is low) |
| `ldo_pass` | xschem | 3.6 mm PMOS pass device, rhigh divider, feedforward MIM |
| `cac` | spice/cac.spice | current amplifier with its loop-break probe |
| `cac_core` | xschem, drawn (layout/cac_core.tcl) | two-stage current amplifier, gain 50: common-gate input held by a TGE amplifier, a 21x copy and a 2.5x cascoded sink, a replica source at 51 times its diode that cancels the sink's DC, and CREF, a copy of the input level for the C_var bank; in bypass stage 1 and the TGE loop stay biased and only the output is cut, by a transmission gate from each cascode drain into VG, with a dump on each drain that is on only while both gates are open |
| `cvar_bank` | xschem, drawn (layout/cvar_bank.tcl) | C_var: accumulation-mode PMOS units (gate on VIN, well and source-drain on the plate), a base of 12 units and sections of 5, 7 and 9, each section joined to CAP or held at CREF by a `cvar_switch` |
| `cvar_switch` | xschem | one section's switch: a transmission gate to CAP and one to CREF, driven break-before-make by two cross-coupled NOR gates with two-inverter delays |
| `region_det` | xschem | V_TRIG replica, three ratioed comparators with hysteresis, gated output drivers |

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
