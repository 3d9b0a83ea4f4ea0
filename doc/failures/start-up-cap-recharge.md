# Start-up under load overshot from the current amplifier's CAP recharge

Raising EN at 20 mA overshot VOUT by 84 to 210 mV over the corners (`make modes`, schematic), and by 89 to 97 mV even with an ideal bias current, while holding BYP high through start-up cut it to 4 to 35 mV at the slow corners. The current amplifier starts together with the loop, so CAP charges C_var from zero while its gain of 50 already reaches VG, and the charge pulls the pass gate down as the output arrives.

The bias block now gives the current amplifier BYPQ, which is BYP or'ed with a hold that ends when 45 nA from the reference has charged 0.3 pF past an inverter's threshold, about 5.5 us after EN at tt (`signoff sim signoff/ldo.toml modes --corner tt`, extracted core). The start-up itself then settles at 1.204 V with no overshoot, but releasing the hold throws VOUT up by 175 mV as releasing BYP does (180 to 187 mV at tt), because bypass still turns the whole current amplifier off. The hold is only quiet once bypass keeps stage 1 biased.
