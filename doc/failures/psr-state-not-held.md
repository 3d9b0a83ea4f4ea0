# A state left by start-up was not held by any operating point

Start-up at 20 mA and tt left S1 high at 30 us, while the staircase left it low. With nodesets for S1 and for the comparator's own nodes, the operating point at 20 mA still settled with S1 low: at a gate of 0.797 V the first comparator has one DC solution, and the transient only had not yet released its slow, high-impedance node.

The psr bench now asks an operating point for each state that a transient left, and prints the state that the operating point holds (`state_20ma_start`). The figures judge the states that exist at DC; the slow release after start-up is a case for the detector's next cut.
