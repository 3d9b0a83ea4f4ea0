# The first soft-start devices loaded the input stage

The first cut of the soft start put a tenth of MF1 and of MC2 (20 um, two fingers) beside them, and a fifth of MAR and of MOB beside those. It started cleanly, but `signoff sim signoff/ldo.toml step --corner tt --samples 0` (schematic, drawn cells from extraction) read 155.6 mV of undershoot against 155.2 mV for the same bench on the circuit without the soft start, and the pass current met the load 0.3 ns later. The ramp devices have their wells at their sources, like the devices they sit beside, so every micrometre of width adds well and junction capacitance to the tail nodes (net1, net2) and to D2.

Three other sizes were tried on copies of that run's netlist at tt, each by the same deck run directly in ngspice:

| ramp devices | undershoot (mV) | overshoot (mV) | pass current meets the load (ns) | start-up |
|---|---|---|---|---|
| none | 155.2 | 3.02 | 35.6 | VOUT to 1.616 V |
| MF1, MC2 a tenth, MAR, MOB a fifth | 155.6 | 3.03 | 35.9 | clean, 1.198 V at the end of the ramp |
| as above, MOB's a twentieth | 155.6 | 3.03 | 36.0 | not run |
| MF1, MC2 a fiftieth, MAR, MOB a fifth | 155.4 | 3.02 | 36.1 | clean, 1.199 V |
| all 1 um wide | 155.2 | 3.02 | 36.3 | VFB runs 0.3 V above RAMP, and VOUT swings between 0.64 and 1.05 V for about a microsecond after the amplifier wakes |

The one-shot's node was not the cause. The 1 um devices leave the undershoot as it was, but they are so far into strong inversion during the ramp that the ramp no longer holds the start. A fiftieth of MF1 and MC2 was kept, with MAR's and MOB's at a fifth, so that the auxiliary sink and the one-shot still see a lower level than the main amplifier throughout the ramp.
