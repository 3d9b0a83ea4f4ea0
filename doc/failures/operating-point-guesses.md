# Operating points of the whole regulator needed guesses

Even with the compact current amplifier, Newton's method from zero failed at three of four loads at tt (gmin and source stepping both), while every load converged at the slow and fast corners. A guess for VOUT, VFB and VG alone fixed 10 mA but not 20 mA. The shunt of 1 pS per node that the current amplifier's first cuts needed made the region detector's operating point fail, so it is not used.

A first fix took the last node voltages of one start-up transient at 10 mA for each supply. Those guesses served four loads, but `loop` at eight loads then failed outright at two of them at tt and needed stepping at twenty of thirty-two, and ss_cold used the guesses of ss_hot, which shares its supply. A transient's voltages are not a solution: the detector's mirror and hysteresis nodes run on leakage-sized currents and were still moving by about 1 mV/us at the end of a stair.

The build (tools/nodesets.py) now runs, at each of the four corners with the enhancer active and bypassed, a start-up and a staircase through the eight loads that the benches ask for, then solves the operating point at each load seeded from the nodes that have settled, or from the load solved just before, whichever converges, and writes the solved points. A bench picks its guess by supply, by `nodeset_hot` from its temperature, by `guess_load` and by `guess_bypass`. From an exact solution Newton's method converges at once: `loop` at tt ran its thirty-two operating points with no stepping.
