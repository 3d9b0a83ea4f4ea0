# A start-up transient after another analysis failed at its first step

`psr` at ss_cold stopped with 'timestep too small, trouble with node en' 0.2 ns into its start-up at full load, and the first `modes` deck stopped the same way in every run after its first. A transient with `uic` that follows another analysis in the same deck starts from the node voltages that analysis left behind, so VIN starts at zero while the rest of the circuit sits at its operating levels. The start-up in `psr` now runs before any other analysis, and `modes` and `startup` drop `uic`: with every supply at zero at time zero their initial operating point is the trivial one. A parameter of `modes` that shared its name with a node (`ramp`) broke the load expression in the same way and was renamed.
