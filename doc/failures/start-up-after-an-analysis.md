# A start-up transient after another analysis failed at its first step

`psr` at ss_cold stopped with 'timestep too small, trouble with node en' 0.2 ns into its start-up at full load, and the first `modes` deck stopped the same way in every run after its first. A transient with `uic` that follows another analysis in the same deck starts from the node voltages that analysis left behind, so VIN starts at zero while the rest of the circuit sits at its operating levels. The start-up in `psr` now runs before any other analysis, and `modes` and `startup` drop `uic`: with every supply at zero at time zero their initial operating point is the trivial one. A parameter of `modes` that shared its name with a node (`ramp`) broke the load expression in the same way and was renamed.

In the first whole run of `dc` from transients, 3 of 120 mismatch samples stopped with 'timestep too small' at the bias block's EN inverter (node ENB) 5 to 7 us into the supply ramp, while VIN passes about 1 to 1.2 V. More Newton iterations a point did not help, and neither a largest step of 10 ns (4 of 120 stopped, at other seeds) nor a start from the operating point at zero supply instead of `uic` (6 of 120) removed it. A shunt of 1 pS on every node let 5 of those 6 finish, so the cause is a node with almost no conductance during start-up. It is not mended yet: ENB is driven by a minimum-size inverter whose input follows VIN, and the start-up chain and power-down switches hang on it. `dc`, `line` and `iq` start from the operating point at zero supply, which gives the same figures, and the rows `output_error_*` stay open while some samples stop.
