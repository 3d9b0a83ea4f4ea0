# psr found no operating point with the landed current amplifier

With the transmission-gate output cut, the extracted `cac_core` and build/nodeset.inc rebuilt by tools/nodesets.py (which solved every load at every corner, active and bypassed), `signoff sim signoff/ldo.toml psr --corner tt --samples 0` stopped at one of its operating points: gmin and source stepping failed and the transient fallback ended with 'timestep too small'. The same command on the drawn cell before this work needed the fallback too, and finished.

Cause: build/nodeset.inc had no guesses for the nets inside the drawn cells, which it read as renumbered (doc/failures/drawn-cell-guesses.md). With those nets guessed and the transients limited to 5 ns steps, the same command on the same circuit converged at every operating point by Newton's method and read -45.2 dB worst (doc/design-runs.md, section Current amplifier core).
