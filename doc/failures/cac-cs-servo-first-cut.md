# The first current amplifier with Cs and a servo had no operating point

The AC-coupled current amplifier was first built with its output node OUT reaching VG through a 1.94 pF MIM (Cs) and a servo that senses OUT and VG on two matched PMOS gates, mirrors their difference 1:8 onto a node H with about 10 pF of gate capacitance, and trims OUT's source current through 435 kOhm of rhigh. On its own, with VG held near its 1 mA level at tt, it gave a gain of 48.1 and 0.04 degrees at 100 kHz. In the whole regulator its operating point was never found: gmin and source stepping failed and the transient fallback left OUT at 0.14 V. The servo's corner (at least ten times below 100 kHz, under 66 nS) and its trim range of 1 to 3 uA made the sensing node run on picoamps, the size of ngspice's gmin. Sensing in weak inversion also made the servo's corner follow VG, from tens of hertz at light load to about 10 kHz at heavy load, where it rang, and stage 1 lost gain from 1 MHz on (35 at 2 MHz). Two wiring slips were found on the way: the integrating capacitor had VIN on its gate, and an NMOS hold switch above the mirror lost its drive to body effect.

The cell was not taken into the design. The next cut senses with a PMOS pair biased by a tail current of some nanoamps at every load, so that its transconductance and corner do not follow VG, with Cs of at least 2 pF (37 x 37 um). Until then `cac_core` keeps its class-A output with the replica, and R14 stays open.
