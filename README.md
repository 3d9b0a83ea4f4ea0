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

The figures below come from the schematic: every block as transistors, with the kit's junction-area formulas and estimated wire loads, in `signoff run signoff/ldo.toml` of the commit that set Cc to 3 pF. The design is a first cut at tt; the corners and mismatch close next, and every row not met is on signoff/pending.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| rejection at 100 kHz, worst of 0.1 to 20 mA, enhancer active (dB) | at most -30 | -53.8 | -41.9 | -43.2 | -48.9 |
| rejection at 100 kHz and 10 mA (dB) | at most -30 | -59.6 | -41.9 | -47.1 | -50.9 |
| enhancer gain at 1, 10 and 20 mA (dB) | at least 8 | 18.5, 24.0, 19.1 | 9.0, 6.8, 21.5 | 20.7, 16.0, 15.3 | 13.8, 16.2, 19.5 |
| phase margin, worst of 0.1 to 20 mA (deg) | at least 45 | 50.1 | 48.9 | 50.3 | 48.5 |
| TGE loop phase margin, worst C_var state (deg) | at least 45 | 80.1 | 96.6 | 82.0 | 78.9 |
| output error after start-up (mV) | within 36 | -2.3 | -6.8 | -1.1 | 5.5 |
| undershoot, 0.1 to 20 mA in 500 ns (mV) | at most 200 | 238 | 205 | 298 | 318 |
| output at 1.5 V less output at 1.8 V, 20 mA (mV) | within 12 | | no operating point | -0.54 | |
| ground current at 0.1 mA (uA) | at most 80 | 46.7 | | | |

At tt the output error without mismatch is -1.7 to -2.3 mV over load (`signoff sim signoff/ldo.toml dc --corner tt --samples 0`, schematic, before Cc was set to 3 pF). The mismatch rows have no figure yet, because about half of their samples find no operating point.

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
| `ldo_bias` | xschem | beta multiplier (rppd) with start-up, a threshold-referred branch, EN power-down, three 1 uA sinks |
| `ldo_ea` | xschem | push-pull error amplifier with a cross-coupled common-gate input and class-AB tails, Cc into the pull-down cascode |
| `ldo_pass` | xschem | 3.6 mm PMOS pass device, rhigh divider, feedforward MIM |
| `cac` | spice/cac.spice | current amplifier with its loop-break probe |
| `cac_core` | xschem | two-stage current amplifier, gain 50: common-gate input held by a TGE amplifier, a 21x copy and a 2.5x cascoded sink, a replica that cancels the DC (no stage-1 servo yet) |
| `cvar_bank` | xschem | C_var: base section and three switched sections of PMOS gate capacitors |
| `region_det` | xschem | V_TRIG replica, three ratioed comparators with hysteresis, gated output drivers |

The xschem netlists are built by `make netlists` into build/netlist and are never committed. The schematics were first placed from draft netlists by tools/draft_schematic.py and are kept as the sources since.

## Use

Two commands set up and run everything on a fresh machine with the chip tools (ngspice, xschem, signoff and the IHP kit under PDK_ROOT):

| command | what it does |
|---|---|
| `make table` | the main job: builds the netlists and runs every whole-regulator bench once at tt, printing its figures |
| `make test` | what CI runs: the tests of the project's measurement code, then `signoff run signoff/ldo.toml` |

`signoff` is the project's sign-off tool and must be installed; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, the list of rows and parts not met or not built yet, which CI prints.

Design runs too long for CI are make targets (`make cvar-sweep`, `make review-r1` to `make review-r13`); their results are recorded in doc/design-runs.md, and the design review's findings with the run that covers each in doc/design_review.rst. Each design failure met on the way has a note in doc/failures.

Every bench works on the whole regulator except `tge` and `ea_transfer`, which drive the current amplifier and the error amplifier alone with the bias block and an ideal source on the gate. The whole-regulator benches include build/nodeset.inc, the operating-point guesses that `make netlists` writes with tools/nodesets.py.

## Simulation set-up

Every deck runs with `gear reltol=1e-4`. Operating points of the whole regulator start from the guesses in build/nodeset.inc, taken from start-up transients at 10 mA for the three supplies of the corners; without them Newton's method fails at some loads (doc/failures/operating-point-guesses.md). Where a guess is still too far, ngspice falls back to stepping or to its transient start, and signoff notes it.
