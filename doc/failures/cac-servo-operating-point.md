# Current amplifier made the regulator's operating point unsolvable

The first two current amplifiers nulled their DC output with a servo: a gm-C integrator across a 250 kOhm sense resistor in series with the output. Each met its block targets with the gate held by an ideal source. In the whole regulator neither converged: gmin and source stepping failed at every load, four operating points took 2.5 minutes, and the transient fallback left the output 66 mV high with the integrator at a rail. A start-up transient showed the same state for 40 us, because the integrator slewed at about 40 V/s. Balancing stage 1 and bounding the servo's range fixed the start-up but not the operating points.

The cause was found by exchange. With the amplifier's output tied to a source at the gate level, the whole regulator converged in 0.5 s; with the output on the gate through 1 MOhm it converged, through 10 MOhm it did not; holding the integrator at its reference did not help. The output stage, with its servo loop, could not meet a node held only by the regulation loop.

The amplifier was replaced by a compact one without a servo (35 devices): an NMOS common-gate input held by a common-source TGE amplifier, a diode and a 21x copy for stage 1, a 2.5x cascoded sink for stage 2, and a 49x replica source that cancels the sink at DC. Its operating points converge with the guesses of tools/nodesets.py at every corner. The DC servo of the architecture is not in this cut, so finding R6 stays open.
