# Three cuts of a quiet bypass, the third taken late

Bypass turned the whole current amplifier off, so releasing BYP recharged C_var through the gain of 50 (180 to 187 mV at tt). Three cuts kept stage 1, its TGE loop and the bias mirrors running from EN alone and cut only the output, each measured with `signoff sim signoff/ldo.toml modes --samples 0` and the drawn cell from extraction.

| cut | BYP low at 20 mA, ss_cold and ss_hot (mV) | why it was not kept |
|---|---|---|
| cascode gates pulled to the rails | -185.9, -167.7 | the gates recharge a few hundred ns apart, and the difference of the 8 uA sink and source lands on VG |
| a dump beside each cascode | -41.3 at ss_cold | in bypass at ff_hot and 0.1 mA the regulator sat at 1.951 V, because the source cascode conducted from VG above about 1.58 V |
| a transmission gate from each cascode drain into VG, with a dump on the drain | -57.3, -83.3 | at first, `psr` at tt found no operating point, and the nodeset build's start-up at tt stopped with 'timestep too small' (taken later, see below) |

The third cut also gave 36 mV at EN rising and 20 mV at BYP release at 1 mA at tt on the schematic. Closing its gates shares the charge of the two drain nodes with VG (SNKO at VIN and SRCO at VSS while bypassed), and a dump that holds each drain near the gate's level was not tried. The detector steps on the slow ramp grew from about 2 to 50 to 57 mV with the second and third cuts, for a reason not found.

The same work found why the TGE loop has no gain at ss, -20 C and 1.5 V: the stage-1 diode took 0.864 V, so the common-gate device had 8 mV across it and the load 13 mV. An 8 x 1 um TGE device and CREF copy, 8 x 0.5 um common-gate devices and stage-1 mirrors 1 um long gave the loop 94.3 degrees at 2.15 MHz there on the schematic (`signoff sim tb/crossings.toml tge`), but they came in the same cell as the third cut and were not taken either; the shorter mirrors double the ratio mismatch of stage 1, which was not simulated.

## What changed

Neither stop was caused by the cut. tools/nodesets.py gave no guesses for the nets inside the drawn cells (doc/failures/drawn-cell-guesses.md), and the one-shot in `ldo_ea` stopped transients that took 20 ns steps (doc/failures/enb-timestep.md). With both mended, the third cut and the 1.5 V sizes were taken unchanged. build/nodeset.inc was rebuilt for them and solved every load at every corner, active and bypassed. `signoff run signoff/cac_core.toml` ended SIGNOFF PASS once `cac_gain` guessed the bias block's hold capacitor (doc/failures/cac-gain-hold-guess.md).

At tt, extracted, `psr` then converged at every operating point without the transient fallback and read -45.2 dB worst with an improvement of 13.2, 12.4, 10.2 and 6.6 dB at 0.1, 1, 10 and 20 mA, and at ss_cold -41.2 dB worst with 6.9, 6.9, 4.0 and 15.9 dB. `modes` read -27.1 and -32.7 mV at BYP release at 1 and 20 mA and 22.5 mV at EN rising, but +59.3 mV when BYP is taken at 20 mA, which still misses the 50 mV target. At ss_cold `modes` read 14.9 mV at EN rising and -25.8 mV at release at 1 mA, but +116.0 mV at release at 20 mA, where the detector holds state 1 and the run before the start-up hold had read -57.3 mV. Why the sign and size changed was not looked into. The runs are recorded in doc/design-runs.md, section Current amplifier core. The drain dump near the gate's level, the detector steps on the ramp at ss_cold and ss_hot, and the ratio mismatch of the shorter mirrors are still open.
