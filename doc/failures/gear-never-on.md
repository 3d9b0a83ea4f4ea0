# Gear integration was never on

Every configuration and deck asked for `gear reltol=1e-4`. ngspice reads the bare word `gear` without an error and stays on the trapezoidal rule; only `method=gear` selects Gear integration (a short RC deck printing its options shows TRAPEZOIDAL for the first and GEAR for the second). A bias-only deck rang from point to point (3 uV on EN, 0.15 nA on the reference outputs), which is the trapezoidal rule's signature, and the ringing stopped with `method=gear`. With it, the stops that repeated exactly (a `dc` sample at tt, `modes` at tt and at ff_hot at the EN edge) finished, and the same 30 tt samples of `dc` stopped once instead of four times. Every configuration, tools/nodesets.py and the decks that set their own options now say `method=gear`.
