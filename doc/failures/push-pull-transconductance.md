# Push-pull output from mirrors alone gave five times the planned G_m

With the output branches fed only by copies of the input currents (mirror ratio 3), the amplifier's transconductance at VFB was near 800 uS, because every input device runs in weak inversion and the class-AB feedback adds to it. The regulation loop crossed over at 5 to 16 MHz and its phase margin was negative at every load.

The mirror ratio is now 1, and each output branch carries a fixed 6 uA from the bias (`XMXP`, `XMXN`) for slewing and for the cascode's conductance. The G_m is near 100 uS and the phase margin at tt is 56, 48, 49 and 56 degrees at 0.1, 1, 10 and 20 mA (`loop`, schematic, amplifier and pass device with an ideal bias current).
