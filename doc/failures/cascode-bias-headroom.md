# Cascode bias left the output devices in triode

The first `ldo_ea` biased its output cascodes from two stacked diodes each. The stacks put the NMOS cascode gate at 1.70 V and the PMOS cascode gate at 9 mV, so both current sources of the push-pull output ran in triode (0.07 V across the pull-down source) and the regulated output sat 14 mV low at tt.

The stacks were replaced by one diode of a quarter of the mirror's W/L for each polarity (`XMCN`, `XMCP` at 1 x 5 um and 1 x 2.5 um). At tt the pull-down source now has 0.26 V and the pull-up source 0.30 V, and the error at 1 mA fell to -6 mV. Found with an operating-point print of the cascode sources at tt.
