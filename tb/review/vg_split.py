#!/usr/bin/env python3
"""Split the DC current at the pass gate after start-up, by source.

Takes the run folder of `signoff sim signoff/ldo.toml startup --corner C --samples 0`
(its run.sp and cells.spice) and writes decks that repeat one load of that start-up with a
zero-volt source in series with every device on VG: the error amplifier's output pair, its EN
pull-up, auxiliary sink and one-shot sink, and the current amplifier's source and sink gates.
Each deck prints the output error and the mean currents of its last microsecond.

    python3 tb/review/vg_split.py RUN_FOLDER OUT_FOLDER [--load 0.1m] [--bypass] [--source-fingers N]

--bypass drives BYP high, which cuts the current amplifier's output. --source-fingers adds N
fingers of 0.5 um beside the replica source (0.5x of its diode each) to try another ratio.
Run the deck from OUT_FOLDER with PDK=ihp-sg13g2 and the kit's .spiceinit there.
"""
import argparse
import re
from pathlib import Path

AMPLIFIER = {"XMPUC": "pull_up", "XMPDC": "pull_down", "XMEN": "enable", "XMAO": "auxiliary", "XMSW": "one_shot"}


def sense_amplifier(lines):
    out, inside = [], False
    for line in lines:
        words = line.split()
        if line.startswith(".subckt ldo_ea "):
            inside = True
        elif line.startswith(".ends") and inside:
            out += [f"vs_{tag} VG VG_{tag} 0" for tag in AMPLIFIER.values()]
            inside = False
        elif inside and words and words[0] in AMPLIFIER and words[1] == "VG":
            words[1] = "VG_" + AMPLIFIER[words[0]]
            line = " ".join(words)
        out.append(line)
    return out


def sense_current_amplifier(lines, extra_fingers):
    """The drawn cell's transmission gates are found by their nets, whatever the extraction names them."""
    out, inside = [], False
    for line in lines:
        words = line.split()
        if line.startswith(".subckt cac_core "):
            inside = True
        elif line.startswith(".ends") and inside:
            out += ["vs_source VG VG_source 0", "vs_sink VG VG_sink 0"]
            if extra_fingers:
                out.append(f"xextra src d1r VIN VIN sg13_hv_pmos w={0.5 * extra_fingers:g}u l=1u ng={extra_fingers} m=1")
            inside = False
        elif inside and words and words[0].startswith("X") and "VG" in words[1:5]:
            branch = {"srco": "source", "snko": "sink"}.get(next((n for n in words[1:5] if n in ("srco", "snko")), ""))
            if branch:
                words = [("VG_" + branch if n == "VG" else n) if 0 < k < 5 else n for k, n in enumerate(words)]
                line = " ".join(words)
        out.append(line)
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("out_folder", type=Path)
    parser.add_argument("--load", default="0.1m")
    parser.add_argument("--bypass", action="store_true")
    parser.add_argument("--source-fingers", type=int, default=0)
    args = parser.parse_args()

    cells = (args.run_folder / "cells.spice").read_text().splitlines()
    cells = sense_current_amplifier(sense_amplifier(cells), args.source_fingers)
    args.out_folder.mkdir(parents=True, exist_ok=True)
    (args.out_folder / "cells.spice").write_text("\n".join(cells) + "\n")

    deck = (args.run_folder / "run.sp").read_text()
    deck = deck.replace("xcac VIN VSS EN bypq cap vg ", "vs_cac vg vg_cac 0\nxcac VIN VSS EN bypq cap vg_cac ")
    if args.bypass:
        deck = deck.replace("vbyp byp0 0 0", "vbyp byp0 0 {vdd}")
    currents = ["i(v.xldo.vloop)", "i(v.xldo.vs_cac)"]
    currents += [f"i(v.xldo.xea.vs_{tag})" for tag in AMPLIFIER.values()]
    currents += ["i(v.xldo.xcac.xcore.vs_source)", "i(v.xldo.xcac.xcore.vs_sink)"]
    control = [".control", "set num_threads=1", f"alterparam iload={args.load}", "reset", "tran 10n 20u 0 5n",
               "meas tran vout avg v(vout) from=19u to=20u"]
    for number, current in enumerate(currents):
        control.append(f"meas tran i{number} avg {current} from=19u to=20u")
        control.append(f'echo "into {current} $&i{number}"')
    control += ["let error_mv = (vout - 1.2) * 1000", 'echo "error_mv $&error_mv"', ".endc"]
    deck = re.sub(r"\.control.*?\.endc\n", "\n".join(control) + "\n", deck, flags=re.S)
    (args.out_folder / "run.sp").write_text(deck)


if __name__ == "__main__":
    main()
