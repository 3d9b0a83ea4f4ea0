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

RESULTS_TABLE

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
| `cac_core` | xschem | two-stage current amplifier, gain 50, TGE loop, DC servo |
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

Design runs too long for CI are make targets (`make cvar-sweep`, `make review-r1` to `make review-r13`); their results are recorded in doc/design-runs.md.

## Simulation set-up

Every deck runs with `gear reltol=1e-4 rshunt=1e12`. The shunt of 1 pS from every node to ground is a convergence aid: without it the operating points of the current amplifier and the bias block fail at the slow corner. At the pass gate it is four orders below the 0.3 uS conductance budget.
