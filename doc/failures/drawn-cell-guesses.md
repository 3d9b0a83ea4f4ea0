# Operating points needed ngspice's transient fallback once the core was drawn

`psr`, `loop` and `tge` printed that their operating points converged only by the transient fallback, and at ff_hot (psr) and tt (loop, over 30 minutes) the fallback itself failed or ran out of time, so those runs gave no figure. A deck at ff_hot and 1 mA that was given the exact solution as guesses for every node converged at once; given the same exact values for only the nodes that build/nodeset.inc guessed, it failed as in the benches. The missing nodes were the nets inside the drawn cells: tools/nodesets.py gave no guess inside `cac_core` and `cvar_bank`, because it read their extracted names as renumbered. They are not: the extraction carries the schematic's net names, with a subcell's nets joined to its instance by "_" (xsw1.net1 becomes xsw1_net1); only a device's inner node, such as a capacitor's, is renumbered. With the `cac_core` nets alone guessed, the deck needed gmin stepping; with the `cvar_bank` switch nets as well it converged at once.

Fix: tools/nodesets.py guesses every net of the drawn cells under its extracted name and leaves out only devices' inner nodes.
