# The main command ran without the drawn cells

On a fresh clone `make table` stopped with every row unmeasured, each bench reporting that build/layout/cvar_bank.gds did not exist. signoff/ldo.toml simulates `cac_core` and `cvar_bank` from their extracted layouts, but `table` depended only on the netlists, and so did `modes`, `cvar-sweep` and the review targets that run signoff/ldo.toml. CI never saw it, because `make signoff` builds the layout first and left the GDS in place for the benches that follow.

Every target that runs signoff/ldo.toml now depends on `layout` as well as `netlists`. `make table` was then run on a fresh clone to its end, with the figures in design-runs.md, section Main command.
