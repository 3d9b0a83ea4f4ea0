# Start-up stops were blamed on the bias block

The 'timestep too small' stops in `dc` and `modes` named node xldo.xbias.enb, so the bias block was reworked: an EN inverter pair with a buffered output, one long start-up pull-up, a weak kick and power-down switches on every inner node and output. Its reference currents are unchanged (0.999 uA at tt) and their peak after EN rises fell from 218 to 514 % of the final value to 4 to 25 %, yet `dc` still stopped in 6 of 120 samples. ngspice names the first node in matrix order that fails its check, and ENB is the first instance's node, sitting at 0 V where the absolute tolerance is only 1 uV, so it is named for stops elsewhere. In all nine stops opened, the fastest-moving nodes were the region detector's comparators (its trip and output nodes), slewing 1 to 30 V/us. A stop is now diagnosed by the nodes that move fastest in the last steps, not by the node that ngspice names.

On the way three faults of the bias block itself were mended. The start-up kick (1 x 0.45 um) pulled GATEP to 45 mV, so every output ran at about 5 uA for 300 ns; it is now 0.3 x 10 um. A Schmitt trigger on EN had an inner node between an off PMOS and a follower at cut-off, which stopped 4 of 60 samples; it is a plain inverter pair. With EN low at ff_hot, the start-up chain sat above VIN and several output sources were held only by leakage; every inner node now has a switch. Pulling IB_EA to VIN when off delayed the error amplifier by about 1.5 us onto the current amplifier's CAP recharge and raised the EN overshoot at ss_hot from 84 to 116 mV, so that pull-up was removed.
