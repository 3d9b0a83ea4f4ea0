# cac_gain found no operating point at tt after the start-up hold went in

With the bias block's start-up hold (BYPQ) in the `cac_gain` bench, `signoff run signoff/cac_core.toml` failed at tt with a gain of 0.42 at 100 kHz. Newton's method, gmin stepping and source stepping all failed before the AC run, and ngspice's transient fallback left VG at 2.20 V, because the 1 MH choke that holds the gate at DC carries almost no current over the fallback's short transient. The three other corners converged by gmin stepping and read 47.3 to 47.9.

The hold capacitor (HOLD) is charged by a PMOS mirror once EN is high, and nothing else drives it at DC, so it rests at VIN through a current source alone. A deck with the exact solution guessed at every node converged at once. So did one with only the bias block's nodes guessed, or only those of `cvar_bank`, and one with `v(xbias.hold)` alone set to the supply.

Fix: tb/cac_gain.sp guesses HOLD at the supply. `signoff sim signoff/cac_core.toml cac_gain --corner C --samples 0` then read 48.16 at tt, 47.89 at ss_cold, 47.34 at ss_hot and 46.58 at ff_hot, each without the fallback.
