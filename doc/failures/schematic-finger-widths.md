# The amplifier's schematic drew its mirrors with wider fingers than the layout

`make crossings`, which simulates every block from its schematic, read an output error after start-up of -32 to -44 mV at the crossings once the replica source was set at 51x and the auxiliary sink kept off at rest. At the same time `startup` with the extracted `cac_core` read -1.4 mV at tt. `signoff sim signoff/ldo.toml startup --corner tt --schematic` read -32.9 mV.

The layout draws every device of the three matched mirrors in fingers of 0.5 um (MD1, MM20, MD1R and MSRC) or 1 um (MD2, MSNK). The schematic gave MD1 and MD1R one finger of 1 um, MM20 21 fingers of 1 um, MD2 two fingers of 2 um and MSNK five of 2 um. The total widths agree, so LVS matched, but the kit's models give a narrow finger less current per micrometre. The replica diode MD1R of 1 um in one finger and its 51x copy in fingers of 0.5 um therefore set a ratio several percent below the layout's. On a copy of the tt run folder, MD1R as two fingers of 0.5 um moved the output from 1.1671 to 1.2001 V.

The schematic now gives each of the five devices the layout's finger count (MD1 and MD1R 2, MM20 42, MD2 4, MSNK 10). `signoff run signoff/cac_core.toml` ends SIGNOFF PASS with it. The extracted figures do not change, but build/nodeset.inc, which is solved from the schematics, now guesses the output near the level that the extracted amplifier gives.
