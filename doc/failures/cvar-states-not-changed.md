# No new C_var states or lower thresholds lift a missed enhancer row

The sweep with both drawn cells (doc/design-runs.md, 'C_var states with both drawn cells') was meant to set the base, the three sections and the three thresholds. Four changes were weighed against its figures. None was simulated, because each is shown by the sweep to miss or to break another row, and the bank keeps its base of 12 units and sections of 5, 7 and 9. The one change made, a higher third threshold, is in doc/failures/ss-hot-third-state.md.

| change | what the sweep gives | result |
|---|---|---|
| base of 13 units to centre tt (28.7 fF against optima of 27.7 to 31.8 fF) | tt is held by its floor of -44.5 dB, and the base already reads -44.3 dB at 1 mA | about 0.2 dB at tt and 0.5 dB at ss_cold, every row still missed |
| thresholds that give ss_cold at 1 and 10 mA state 2 or 3 (optimum 60 to 65 fF) | VG is 358 mV above VTRIG at ss_cold and 1 mA, but 177 mV above it at tt and 20 mA | tt from 10 mA up would switch too, where the optimum is 29 to 32 fF |
| second and third thresholds raised so that ss_cold at 20 mA (VG 20 mV above VTRIG) reaches state 2 or 3 (optimum 72.6 fF) | ss_hot at 10 mA sits 60 mV above VTRIG in state 1 (optimum 34.9 fF), inside the 40 mV hysteresis of such a threshold when reached from above, and ss_hot at 20 mA sits at -88 mV | ss_hot at 10 mA would hold state 2 (about 62 fF) from above |
| section 2 cut to 4 units so that state 2 at ss_hot and 20 mA falls near the 52.7 fF null | states 2 and 1 would be 1.24 apart in units, under the 1.35 needed, and the ss_hot 20 mA point is not valid | not taken |

The rows are missed for reasons outside the bank. At tt, ss_hot up to 10 mA and ff_hot the improvement is held by the floor left in quadrature (4.1 dB at tt and 1 mA at the exact optimum), which comes from the current amplifier's phase and from a quadrature part of its own injection. At ss_cold the optimum is two to three times the tt value at every load, because the current amplifier's CAP input carries 18.5 % of the supply ripple (doc/failures/cvar-ss-cold-optimum.md). Both belong to `cac_core`.
