# A one-shot of 40 uA for 40 ns fired after the minimum and threw the output up

The first bounded-charge pull-down sank about 40 uA from VG for 37 to 42 ns once VFB was 28 to 30 mV below VREF. Its comparator was a PMOS pair with the rppd offset resistor in the VFB-gated source and an NMOS mirror load, driving one common-source stage and a CMOS edge detector. With VG held by a source the threshold was 27.8 to 30.0 mV over the four corners, but the pulse began 16 ns after VFB crossed it, because the mirror output had to swing 0.6 V from its triode rest with a few microamps.

In the regulator the pulse therefore arrived 35 to 40 ns into the edge, at the undershoot's minimum, and its 1.6 pC moved a gate that had already caught up. `step` read 190 mV of undershoot and 509 mV of overshoot at tt, and 229 and 335 mV at ss_hot (schematic, drawn cells from extraction, on a copy of the netlists).

Two faster comparators were tried on the same copies. A source-follower clamp that held the mirror output near 0.55 to 0.68 V cut the delay to about 10 ns, but the second stage then tripped before the pair balanced, so the threshold followed that stage's gate voltage and spread from 14.9 to 26.3 mV over the corners; it was dropped. Doubling the tail to 16 uA gained only 1 ns. The circuit kept has a PMOS cascode with its gate on VSS between the VFB-gated device and the mirror output (25 to 27 mV over the corners, about 10 ns after the crossing), a pulse of about 20 ns and a sink of 28 uA. With that comparator a sink of 24 uA left 198 mV of undershoot at ss_hot and one of 32 uA overshot by 56 mV at tt, so 28 uA sits between the two.
