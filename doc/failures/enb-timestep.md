# Start-up and load steps stopped with 'timestep too small' after the one-shot went in

With the one-shot pull-down in `ldo_ea`, `dc` stopped in 7 of 120 mismatch samples (tt samples 10, 14, 18, 19 and 20, ss_cold samples 2 and 12) and `psr` stopped in its load staircase at ss_cold, each time naming xldo.xbias.enb. The 50 fF capacitor added on ENB had not cured it. As doc/failures/start-up-stops-blamed-on-bias.md found before, ngspice names the first node that fails Newton's test, and ENB sits at 0 V, where the test allows only the absolute tolerance, so it is named for a stop anywhere.

Cause, as far as the runs show it: every stop fell at the step in which the one-shot's comparator tripped (10.79 us in tt sample 10, the start-up's first undershoot; 20.08 and 36.18 us in others, the 1 mA and 20 mA load edges). The last accepted point was ordinary (comparator output node rising through 0.2 V, pulse output still at 0 V, every node within the supplies but two floating midpoints of the region detector's stacked pair, 0.17 V above VIN), and no smaller step was accepted after the 20 ns step across the trip failed. The runs below, each the 30 tt samples of `dc` with their own decks, count the samples that stopped:

| change to the deck (test copies only) | samples stopped |
|---|---|
| none | 5 of 30 |
| vntol 10 uV | 2 of 30 (other samples) |
| trapezoidal integration | 2 of 30 |
| every MIM capacitor replaced by an ideal one | 8 of 30 |
| 1 GOhm from each floating midpoint of the region detector to VIN | 5 of 30 |
| pulse switch gate held at VSS | 0 of 30 |
| pulse switch sinking from a 1.6 V source instead of VG | 0 of 30 |
| largest time step 10 ns | 1 of 30 |
| largest time step 5 ns | 0 of 30 |

So the stops need the pulse acting on VG and a long step across the comparator's trip; a perturbation of 2 fF on any one-shot node also moved a sample from stopped to running, so the stop is the solver's, not a state of the circuit.

Fix: every transient that meets a load edge or the start-up (`dc`, `psr`, `startup`, `line`, `iq`, `modes`, `cvar_sweep` and the staircase of tools/nodesets.py) takes at most 5 ns a step; `step` already took 1 ns. The 30 tt samples of `dc` run 105 s each instead of 50 s. The 50 fF on ENB, added for these stops, did not cure them; it is kept only because every figure recorded since was taken with it.
