# The ss_cold optimum is set by the current amplifier, not by the pass device

With the extracted bank the null of the 100 kHz rejection lies at 60 to 73 fF at ss_cold and at 28 to 32 fF at tt, and the detector holds state 0 at both corners up to 10 mA. The C_var states step with the pass device's region, so they were expected to follow a larger C_comp,opt at the slow corner. They cannot follow this one.

`cvar_sweep` now splits the null into the current that the gate needs (from a test current into VG) and the gain that the current amplifier reaches in the circuit. `cvar_need` gives the current needed with the amplifier's output cut (BYP high) and the detector's levels. At 1 mA:

| figure | tt | ss_cold |
|---|---|---|
| needed at VG over 50, output cut | 18.5 fF | 17.4 fF |
| needed at VG over 50, enhancer active, no C_var | 27.8 fF | 46.9 fF |
| gain from C_var's current into VG | 48.6 | 39.2 |
| CAP ripple over VIN ripple, enhancer active | 0.9 % | 18.5 % |
| VG over the detector's VTRIG | 527 mV | 358 mV |

The gate alone (C_gd, C_p and the pass device's conductances) needs the same 17 to 19 fF at both corners. The difference comes from the current amplifier. Its CAP input carries 18.5 % of the supply ripple at ss_cold, the same with the bank in state 0 or state 1 and with no C_var at all, so it is the amplifier's own coupling to VIN and not a high input impedance. C_var then sees only 81.5 % of the ripple (48 times 0.815 is the 39.2 measured). Switching the amplifier's output in raises the current needed at VG by the equivalent of 9.3 fF of C_var at tt and 29.5 fF at ss_cold, so the amplifier also injects a supply current of its own that opposes the cancellation. `cac_gain` (ideal current into CAP, supply quiet) reads 47.8 at ss_cold and 48.4 at tt, so it does not show either effect.

Both effects are present at 0.1 mA, where the pass device is far from triode at every corner. At 1 mA VG sits 358 mV above VTRIG at ss_cold and 177 mV above it at tt and 20 mA, so any threshold that selects a larger state at ss_cold and 1 mA also selects it at tt from 10 mA up, where the optimum is 29 to 32 fF. No set of states 1.35 to 1.4 apart with monotonic thresholds serves both corners, and the C_var counts and thresholds were left as they were. The fix belongs in `cac_core`: the path from VIN to CAP and to the output at ss_cold must be found and cut.
