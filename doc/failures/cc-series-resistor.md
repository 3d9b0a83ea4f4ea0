# A resistor in series with Cc cost phase margin

3.5 kOhm of rppd in series with Cc, meant to put a zero near 15 MHz for the middle loads, lowered the worst margin at ss_cold from 47.9 to 38.8 degrees, because the Cc buffer's own 1/g_m already puts Cc's zero near 12 MHz. The resistor was dropped and the buffer's current raised from 6 to 10 uA instead.
