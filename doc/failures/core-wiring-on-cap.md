# Full-width tracks on CAP undid the enhancer

The first drawing of `cvar_bank` ran every metal3 track of each section switch across the whole row, with CAP's track next to VIN's in the unit channel. Extraction put 166 fF on CAP, 23 fF of it to VIN, which adds to C_var as an unswitched coupling from the supply. `psr` at tt with the extracted bank then gave an improvement of -5.5, -3.8 and -1.4 dB at 1, 10 and 20 mA (the injection overshot the cancellation). Each track now reaches only as far as its taps, with CAP placed between PLATE and CREF and the unit channel's VIN track farthest from the units. CAP then carries 104 fF, 7.8 fF of it to VIN, and the same run gives 8.0, 12.0 and 16.3 dB.
