# The current amplifier's replica source fell short of its sink

The class-A output of `cac_core` sets its sink (MSNK) from stage 1 through the 21x copy MM20 and the 2.5x stage-2 mirror, 52.5 times the stage-1 bias, and its source (MSRC) from the replica diode MD1R at 49 times the same bias. The source was therefore 1 to 6 % short, and the difference was drawn from VG. The error amplifier can only make it up with an input error of the difference over its G_m, which left the nominal output after start-up 7.6 mV high at tt and 14.9 to 17.0 mV high at the hot corners, against the 10 mV design target.

The error was split on copies of the `startup` run folders with a zero-volt source in series with each device on VG (`tb/review/vg_split.py`, run by hand in build/split with the kit's .spiceinit), extracted `cac_core` and `cvar_bank`. At ff_hot and 0.1 mA:

| variant | output error (mV) | DC current into VG from the source named |
|---|---|---|
| as committed | 17.00 | current amplifier -432.5 nA (source 7.478 uA, sink 7.910 uA) |
| BYP high, current amplifier cut | 2.85 | current amplifier 0 nA |
| one-shot sink removed | 17.00 | the sink carried 0.11 nA |
| the four soft-start devices removed | 17.00 | |
| auxiliary sink removed | 16.94 | the sink carried 1.8 nA |
| EN pull-up | | 0.05 nA |

BYP high at ss_hot read 5.75 mV, so the current amplifier's imbalance carried 14.2 mV of the 17.0 mV at ff_hot and 9.1 mV of the 14.9 mV at ss_hot. The bias block's hold releases BYPQ long before the end of the run and adds nothing.

The ratio that the source needs, 49 times the sink current over the source current, is 50.7 at tt, 49.7 at ss_cold, 50.6 at ss_hot and 51.8 at ff_hot (0.1 mA), and 51.6 at ff_hot and 20 mA. It rises with the supply, which fits the output conductance of MM20 (1 um long), whose drain sits at VIN less MD2's gate voltage while its diode MD1 sits at its own V_SG. A fixed ratio cannot follow it, and a cascode on MM20 was not tried because stage 1 has no headroom to spare at 1.5 V.

A 51x source, tried as two added fingers in the extracted netlist, read 6.6, 3.6, 0.8 and -2.7 mV at 0.1 mA (ff_hot, ss_hot, tt, ss_cold). A drawn 51.5x source read -0.3, -3.8, 0.8 and 4.2 mV at tt, ss_cold, ss_hot and ff_hot, but it cost phase margin at 0.1 mA with the enhancer active, and enhancer gain at ss_cold. The replica carries no signal, yet both figures follow the net DC current that the amplifier puts into VG. Each ratio below was drawn in a copy of layout/cac_core.tcl and run with `signoff sim` (`loop`, `startup`, `psr`, extracted core):

| source ratio | phase margin at 0.1 mA active, tt / ss_cold / ff_hot (deg) | output error at 0.1 mA, tt / ss_cold / ff_hot (mV) | enhancer gain at 1, 10, 20 mA, ss_cold (dB) |
|---|---|---|---|
| 49x | 59.3 / 63.3 / 57.4 | 7.6 / 3.0 / 17.0 | 6.6, 3.8, 8.4 |
| 50x | 56.5 / 57.8 / 56.3 | 3.5 / -0.3 / 11.7 | 1.3, 2.2, 4.9 |
| 50.5x | 51.1 / 53.7 / 55.3 | 2.0 / -1.5 / 9.1 | 0.4, 1.5, 4.3 |
| 51.5x | 41.2 / 48.9 / 51.4 | -0.3 / -3.8 / 4.2 | -0.4, 0.9, 3.6 |

MSRC was first set at 50.5 times MD1R, the largest ratio that kept the phase margin at 0.1 mA active above 48 degrees. The loss of margin and of enhancer gain with the ratio was then traced to the error amplifier's auxiliary sink, which conducted at rest once the amplifier pushed current into VG (doc/failures/auxiliary-sink-at-rest.md). With that sink's dead zone widened, the ratio is set for the output error alone, and MSRC is now 51 times MD1R (102 fingers of 0.5 x 1 um, drawn as two halves of 51 fingers). The figures of the whole circuit after the change are in design-runs.md, section Matched replica source and shielded plates.
