# The third comparator tripped at ss_hot and 20 mA

With both drawn cells, `psr` at ss_hot held state 3 at 20 mA from below, from above and after start-up, although the staircase's transient had only reached state 2 by its end. At 20 mA VG sits 88 mV below VTRIG there, past the third threshold (three cells and a half cell of 0.3 um by 10 um units against two cells, k = 1.32). State 3 put far more C_var than the null (52.7 fF) needs, so the active rejection was -24.5 dB against -26.8 dB bypassed (an improvement of -2.3 dB), and `main_psr` was missed at ss_hot.

| attempt | third comparator's units | ss_hot, state at 20 mA, improvement at 0.1, 1, 10, 20 mA, worst | ff_hot |
|---|---|---|---|
| first cut | 0.3 um by 10 um, k = 1.32 | 3, 5.1, 5.3, 5.8, -2.3 dB, -24.5 dB | 3.2, 3.1, 3.7, 4.0 dB, -40.9 dB |
| wider units | 0.6 um by 10 um, k = 1.87 | 2, 5.1, 5.3, 5.8, 5.7 dB, -32.5 dB | no figure: the staircase's operating point stopped with 'timestep too small' at the bias block's ENB |
| shorter units (kept) | 0.3 um by 5 um, k = 1.87 | 2, 5.1, 5.3, 5.8, 5.7 dB, -32.5 dB | 3.2, 3.2, 3.7, 4.0 dB, -40.9 dB |

The wider units changed nothing at ff_hot but the path of Newton's method, and the operating point before the staircase then failed in the bias block, as some `dc` samples do. Halving the length gives the same ratio with the same gate area and lets every run finish. No judged point at the corners' own supplies needs state 3. The supply of 1.5 V, where V_SD is smaller still, uses it and carries no rejection row, and it was not run.
