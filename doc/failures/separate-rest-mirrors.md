# Separate rest mirrors at VG gave -8 mV of systematic error

The error amplifier's rest source at VG (`MXP`) was mirrored from the bias diode and its rest sink (`MXN`) from a separate PMOS-to-NMOS chain. Their drains sat about 0.45 V away from their diodes' voltages, which left 210 nA of imbalance at VG at tt and -8.3 mV at VOUT with the current amplifier bypassed. `MXN` now takes its gate from a replica of the output stack at a fifth of the current, so both rest devices see matched drain voltages. With the four devices at L = 6 um the nominal error is within 3.1 mV at every corner (bias, amplifier and pass device alone, at 0.1, 1 and 10 mA), and the random error over 30 seeds at tt is 4.1 mV sigma (`tb/review/ea_offset.sp`). At L = 2 um the replica set a sigma of 9.4 mV.
