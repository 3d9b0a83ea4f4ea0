#!/usr/bin/env python3
"""Repeat the points of a `psr` run folder with another replica source ratio.

    python3 tb/review/source_ratio.py RUN_FOLDER OUT_FOLDER [--fingers N] [--extra LINE]

Each load is solved in the state that the run held, and the deck prints the rejection active and
bypassed, the DC currents into VG by source and the 100 kHz ripple at the amplifier's nodes.
Run the deck from OUT_FOLDER with PDK=ihp-sg13g2 and the kit's .spiceinit there.
"""
import argparse
import re
from pathlib import Path

from vg_split import AMPLIFIER, sense_amplifier, sense_current_amplifier

LOADS = {"0p1ma": "0.1m", "1ma": "1m", "10ma": "10m", "20ma": "20m"}


def drop_source_fingers(lines, count):
    out, inside = [], False
    for line in lines:
        words = line.split()
        if line.startswith(".subckt cac_core "):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside and count and len(words) > 4 and words[2] == "d1r" and {words[1], words[3]} == {"src", "VIN"}:
            count -= 1
            continue
        out.append(line)
    if count:
        raise SystemExit("not enough source fingers to remove")
    return out


def held_states(run_folder):
    states = {}
    for line in (run_folder / "post.log").read_text().splitlines():
        match = re.match(r"state_(\w+)_up = (\d)", line)
        if match:
            states[match.group(1)] = int(match.group(2))
    return states


def point(load, state):
    lines = [f"alterparam iload={load}", f"alterparam guess_load={load}",
             "alterparam bypass=0", "alterparam guess_bypass=0"]
    lines += [f"alterparam n{k}={int(state >= k)}" for k in (1, 2, 3)]
    lines += ["reset", "op", f'echo "load {load} state {state}"',
              "let error_mv = (v(vout) - 1.2) * 1000", 'echo "error_mv $&error_mv"',
              "let vg_dc = v(xldo.vg)", 'echo "vg $&vg_dc"']
    currents = ["i(v.xldo.vloop)", "i(v.xldo.vs_cac)"]
    currents += [f"i(v.xldo.xea.vs_{tag})" for tag in AMPLIFIER.values()]
    currents += ["i(v.xldo.xcac.xcore.vs_source)", "i(v.xldo.xcac.xcore.vs_sink)"]
    for number, current in enumerate(currents):
        lines += [f"let dc{number} = {current}", f'echo "dc {current} $&dc{number}"']
    for node in ("xldo.cap", "xldo.xcac.xcore.src", "xldo.xcac.xcore.snk", "xldo.xcac.xcore.d1",
                 "xldo.xcac.xcore.d1r", "xldo.xcac.xcore.d2", "xldo.xea.net5", "xldo.xea.net6",
                 "xldo.xea.net4", "xldo.xea.rg", "xldo.xea.pbc", "xldo.xea.nbc"):
        lines += [f"let node = v({node})", f'echo "node {node} $&node"']
    lines += ["ac lin 1 100k 100k", "let psr_db = vdb(vout)", 'echo "active_db $&psr_db"']
    probes = [("vout", "v(vout)"), ("vg", "v(xldo.vg)"), ("cap", "v(xldo.cap)"),
              ("cac", "i(v.xldo.vs_cac)"), ("ea", "i(v.xldo.vloop)"),
              ("source", "i(v.xldo.xcac.xcore.vs_source)"), ("sink", "i(v.xldo.xcac.xcore.vs_sink)")]
    probes += [(node, f"v(xldo.xcac.xcore.{node})") for node in ("capr", "d1r", "d1", "d2", "nb", "pc", "nc")]
    for name, vector in probes:
        lines += [f"let re_part = real({vector})", f"let im_part = imag({vector})",
                  f'echo "ac {name} $&re_part $&im_part"']
    lines += ["alterparam bypass=1", "alterparam guess_bypass=1"]
    lines += [f"alterparam n{k}=0" for k in (1, 2, 3)]
    lines += ["reset", "ac lin 1 100k 100k", "let psr_db = vdb(vout)", 'echo "bypass_db $&psr_db"',
              "let re_part = real(v(vout))", "let im_part = imag(v(vout))", 'echo "ac bypass_vout $&re_part $&im_part"']
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("out_folder", type=Path)
    parser.add_argument("--fingers", type=int, default=0,
                        help="0.5 um fingers added beside the replica source, or removed from it when negative")
    parser.add_argument("--loads", default="0p1ma,1ma,10ma,20ma")
    parser.add_argument("--extra", action="append", default=[], help="a line to add inside cac_core")
    args = parser.parse_args()

    cells = (args.run_folder / "cells.spice").read_text().splitlines()
    if args.fingers < 0:
        cells = drop_source_fingers(cells, -args.fingers)
    cells = sense_current_amplifier(sense_amplifier(cells), max(args.fingers, 0))
    if args.extra:
        end = next(k for k, line in enumerate(cells) if line.startswith(".subckt cac_core "))
        end = next(k for k in range(end, len(cells)) if cells[k].startswith(".ends"))
        cells[end:end] = args.extra
    args.out_folder.mkdir(parents=True, exist_ok=True)
    (args.out_folder / "cells.spice").write_text("\n".join(cells) + "\n")

    deck = (args.run_folder / "run.sp").read_text()
    deck = deck.replace("xcac VIN VSS EN bypq cap vg ", "vs_cac vg vg_cac 0\nxcac VIN VSS EN bypq cap vg_cac ")
    states = held_states(args.run_folder)
    control = [".control", "set num_threads=1"]
    for tag in args.loads.split(","):
        control += point(LOADS[tag], states[tag])
    control.append(".endc")
    deck = re.sub(r"\.control.*?\.endc\n", "\n".join(control) + "\n", deck, flags=re.S)
    (args.out_folder / "run.sp").write_text(deck)


if __name__ == "__main__":
    main()
