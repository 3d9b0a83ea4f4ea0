# First C_var base was 1.35 times the optimum

The first bank had a base of 14 units (30.7 fF). At tt the enhancer then gained only 6.7 dB at 0.1 mA and 7.0 dB at 1 mA, under the 8 dB of the specification, while 20 mA gained 13.8 dB. The whole-regulator sweep (`make review-r11`) put the optimum at 22.5, 22.6, 24.1 and 26.4 fF for 0.1, 1, 10 and 20 mA, because the amplifier's own supply path is small and the gate's coupling is mostly the pass device's overlap.

The base is now 11 units (24.1 fF) and the sections 4, 6 and 8 units, which keeps adjacent states 1.36 to 1.40 apart. At tt the improvement was then 18.5, 19.3, 23.6 and 18.3 dB (`psr`, schematic, with Cc at 3.75 pF).
