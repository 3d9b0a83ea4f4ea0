# Accumulation-mode units were smaller than planned, and a switch well broke start-up

A 1 x 0.45 um sg13_hv_pmos with its gate on VIN and its well and source-drain on the plate gives 1.45 fF at 0.8 V into accumulation and 2.07 fF at 1.5 V, against 2.2 fF for the inversion-mode unit, because the p+ gate puts the flat band near +1 V. The state values therefore move by about 12 % over the corners (20.6 to 26.9 fF in state 0), while the adjacent ratios stay at 1.36 to 1.40, since every section uses the same unit. The base was raised to 12 units and the sections to 5, 7 and 9.

The join switch's PMOS first had its well on the plate, which is the strongest choice at ss_cold, but its CAP-side junction was forward-biased into the plate while CREF and CAP parted during start-up, and the start-up transient at tt stopped with 'timestep too small'. Its well is now on CAP.
