# Compensation capacitor fed supply ripple to the output

With Cc split between the sources of the pull-up and pull-down output cascodes, the bypassed rejection at 100 kHz was -28 dB at every load and hardly moved with an ideal injection at the gate. The pull-up cascode is biased from a diode to VIN, so its source follows the supply, and the half of Cc on that node coupled the ripple straight into the loop.

All of Cc now goes into the source of the NMOS cascode (`VGN`), whose gate bias is referred to ground. The bypassed rejection at tt went to -37 dB from 0.1 to 20 mA, and the phase margin at 0.1 mA stayed above 50 degrees. Found with the 100 kHz AC run of the amplifier and pass device at tt, with the bias current from an ideal source.
