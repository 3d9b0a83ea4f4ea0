# A start-up transient after another analysis failed at its first step

`psr` at ss_cold stopped with 'timestep too small, trouble with node en' 0.2 ns into its start-up at full load, and the first `modes` deck stopped the same way in every run after its first. A transient with `uic` that follows another analysis in the same deck starts from the node voltages that analysis left behind, so VIN starts at zero while the rest of the circuit sits at its operating levels. The start-up in `psr` now runs before any other analysis, and `modes` and `startup` drop `uic`: with every supply at zero at time zero their initial operating point is the trivial one. A parameter of `modes` that shared its name with a node (`ramp`) broke the load expression in the same way and was renamed.

In the first whole run of `dc` from transients, 3 of 120 mismatch samples (tt and ff_hot seed 15, ss_cold seed 28) stopped with 'timestep too small' at the bias block's EN inverter about 6.7 us into the supply ramp. More Newton iterations a point did not help; a largest step of 10 ns instead of 20 ns let all three finish, at about 17 s of CPU a sample.
