# Operating points needed ngspice's transient fallback once the core was drawn

`psr`, `loop` and `tge` printed that their operating points converged only by the transient fallback, and at ff_hot (psr) and tt (loop, over 30 minutes) the fallback itself failed or ran out of time, so those runs gave no figure. A deck at ff_hot and 1 mA that was given the exact solution as guesses for every node converged at once; given the same exact values for only the nodes that build/nodeset.inc guessed, it failed as in the benches. The missing nodes were the nets inside the drawn cells: tools/nodesets.py gave no guess inside `cac_core` and `cvar_bank`, because it read their extracted names as renumbered. They are not: the extraction carries the schematic's net names, with a subcell's nets joined to its instance by "_" (xsw1.net1 becomes xsw1_net1); only a device's inner node, such as a capacitor's, is renumbered. With the `cac_core` nets alone guessed, the deck needed gmin stepping; with the `cvar_bank` switch nets as well it converged at once.

Fix: tools/nodesets.py guesses every net of the drawn cells under its extracted name and leaves out only devices' inner nodes.

With those guesses every operating point of `psr` at the four corners converges at once with the enhancer active, and at ss_hot and ff_hot in bypass too (one operating point and AC point a corner, mode and load, on copies of the `psr` deck). With BYP high at tt and ss_cold the points still need the transient fallback (about 40 s each), and the exact solution given as guesses does not help. Comparing the fallback's solution with one taken with a 1 pS shunt on every node shows why: in bypass the powered-down current amplifier's SRC, D1 and D1R, the region detector's NAND midpoints G1N to G3N and its hysteresis legs HYS1 to HYS3 sit between devices that are all off, so they have no DC path and their levels are set by leakage alone. The shunt mends ss_cold but not tt. Given a 1 GOhm path to ground at SRC, D1 and D1R alone (on a copy of the deck), the bypassed points at tt and ss_cold converged at once, so the current amplifier's nodes were the cause and the detector's were not. The current amplifier that keeps stage 1 biased in bypass gives those nodes a DC path, and with it `psr` at tt and ss_cold and `loop` at tt ran with no transient fallback.
