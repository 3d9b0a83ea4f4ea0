# Operating points of the whole regulator needed guesses

Even with the compact current amplifier, Newton's method from zero failed at three of four loads at tt (gmin and source stepping both), while every load converged at the slow and fast corners. A guess for VOUT, VFB and VG alone fixed 10 mA but not 20 mA. The shunt of 1 pS per node that the current amplifier's first cuts needed made the region detector's operating point fail, so it is not used.

The build now runs a start-up transient at 10 mA for each supply of the corners (tools/nodesets.py), which always settles, and turns its last node voltages into .nodeset lines that pick the value of the supply in use. With them all sixteen operating points (four corners, four loads) converge without stepping, in about 0.5 s each. Only nodes of the instance xldo are written, so block benches do not include the file.
