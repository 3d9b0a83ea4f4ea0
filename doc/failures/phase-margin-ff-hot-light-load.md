# Phase margin at ff_hot and 0.1 mA, bypassed

The worst margin at ff_hot is the 0.1 mA load with the current amplifier bypassed (44.3 degrees, crossover 2.2 MHz); every other load there reads 58 degrees or more. The changes below were tried one at a time on a copy of the netlists with `loop` cut to that one load (schematic, drawn cells from extraction), with the one-shot pull-down in place.

| change | margin (deg) |
|---|---|
| none | 44.3 |
| one-shot pull-down added | 44.0 |
| NBC diode twice as long (higher pull-down cascode gate, as R18 suggests) | 39.1 |
| pull-down cascode twice as wide | 44.4 |
| Cc 3.75 pF | 47.0 |
| Cc buffer rest 12.5 uA | 43.8 |
| Cc buffer rest 15 uA, replica 2 uA | 50.4 |
| Cc buffer rest 15 uA, replica 3 uA | 50.3 |
| as above, pull-down rest source 0.4 % narrower | 46.8 |

The higher cascode gate was not kept, because it lowers the margin and the pull-down cascode source does not collapse at ss_hot in `step` (0.30 V at its lowest). Cc was left at 3.5 pF, because the Cc sweep at 4 pF already cost 4 degrees in the middle loads at ss_cold. A buffer rest of 15 uA gave the best margin but raised the output error at tt by 1.6 to 1.9 mV (`dc`), because the pull-down source, with its drain near 0.37 V, sinks about 70 nA more than its share of the replica. Narrowing it by 0.4 % brings `dc` back within 0.2 mV of the earlier figures and leaves 46.8 degrees, which is what is kept. Most of the gain of the untrimmed buffer came with that 70 nA offset, not with the buffer's conductance, which suggests that the light-load margin at ff_hot depends on the gate's operating point; that dependence has not been studied.
