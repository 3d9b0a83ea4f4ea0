# Undershoot of the first cut

The first whole loop undershot by 273 mV for the 0.1 to 20 mA step in 500 ns at tt. The gate current reached its class-AB limit of 19 uA only 40 ns after the step began, when the 100 pF had already lost most of its charge to the ramp.

Three changes were tried. A larger feedforward capacitor (1 pF) and a tail feedback of 0.85 gained less than 12 mV each. An inverter-driven sink coupled from VOUT by 0.15 pF cut the undershoot to 188 mV but then drove the gate far past its target, and the output overshot to 1.77 V while the load was only 2.6 mA, so it was removed. Moving all of Cc to the ground-referred cascode (3.7 pF) and narrowing the pass device from 4 to 3.6 mm brought the undershoot to 198 mV (`step`, schematic, amplifier and pass device with an ideal bias current). With the whole regulator it is 208 mV at tt (`step`, schematic), over the 200 mV of the specification, so the row stays open together with the architecture's 150 mV target.

Cc was then reduced from 3.75 to 3 pF, where the Cc sweep (`make review-r2`) gives the best worst-case phase margin at tt (50.1 deg). The undershoot at tt rose to 238 mV, so the slower loop was helping the step; the transient needs its own enhancement rather than a larger Cc.
