# A transconductance-limited auxiliary sink cannot act in the first 30 ns

The auxiliary pull-down was built with its incremental transconductance capped near twice G_m (a PMOS pair with 20 kOhm rppd source resistors, a 3.2 uA dead-zone sink and an x8 output). 20 ns after the load edge VFB is only about 33 mV low, where the sink gives about 1.5 uA, and it reaches its 9 to 13 uA only after the undershoot's minimum, so it moved the undershoot by 4 to 20 mV. Its threshold also came out at 38 to 45 mV rather than 20 to 30 mV. The bounded-charge one-shot (about 40 uA for at most 40 ns) is the next attempt.
