# Drawing cac_core

Four faults were met while drawing the current amplifier, each mended in layout/cac_core.tcl or its configuration.

The bar that joins the gates of a multi-finger device was sized from the guard ring's width and came within 0.17 um of the ring's tap pad (M1.b). It now stops 0.45 um inside the ring.

The source and drain contacts of 0.25 and 0.5 um fingers held less than the 0.09 um2 of metal1 that M1.d asks, and widening them sideways broke the 0.18 um spacing to the full-length gate contacts. Long narrow fingers now get pads that widen inwards at the row ends, and 0.25 um fingers a short gate contact.

The first extraction gave a gain of 44.4 at ff_hot, under the 45 of `cac_gain`. Removing the extracted capacitors one net at a time traced the loss to 45 fF between the replica's diode track and its source track, neighbours over 125 um, which couples the cascode node back onto the mirror gate. VIN now runs between them, and between the two stage-1 tracks, which gives 47.0 at ff_hot.

The extracted cell's operating point in `cac_gain` failed at tt (the other corners solved, and tt solved once the wiring capacitors were deleted), so the failure is numerical. signoff/cac_core.toml sets `rshunt=1e12`, 1 pS from every node to ground, with which source stepping settles at the 1 mA gate level. The regulator's own benches run without it.
