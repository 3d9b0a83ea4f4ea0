#!/usr/bin/env python3
"""Write build/nodeset.inc: initial guesses for the operating points of the whole regulator.

Newton's method alone does not find the regulator's operating point from zero: gmin and
source stepping fail at some loads, and the fallback transient leaves the loops unsettled.
At each corner, enhancer active and bypassed, a start-up transient is followed by a load
staircase through every load that a bench asks for. The node voltages at the end of each stair
seed an operating point at that load, which ngspice may reach only by stepping here, and the
solved operating points become the .nodeset values, because Newton's method converges at once
from an exact solution but not from a transient's, whose slow detector nodes are still moving. A bench picks its guess with three parameters declared here:
guess_load (the load in A), guess_bypass (1 with BYP high) and nodeset_hot (1 at the hot
corner, which shares its 1.62 V supply with the cold one), set before its analysis.
Only nodes of the instance xldo are written, so that a bench that names its regulator xldo
can include the file.
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
CELLS = ["ldo_bias", "ldo_ea", "ldo_pass", "cac_core", "cvar_bank", "region_det"]

# the corners of signoff/ldo.limits.toml: name, supply, process, temperature, passives
CORNERS = [("ss_cold", 1.62, "ss", -20, "wcs"), ("ss_hot", 1.62, "ss", 105, "wcs"),
           ("tt", 1.8, "tt", 27, "typ"), ("ff_hot", 1.98, "ff", 105, "bcs")]

# loads of the staircase in mA, each held for STAIR after START
LOADS = (0.1, 0.3, 1.0, 2.0, 3.0, 5.0, 10.0, 20.0)
START = 15e-6
STAIR = 5e-6
EDGE = 0.2e-6
SETTLED = 1e-3

SETUP = """.lib {models}/cornerMOShv.lib mos_{process}
.lib {models}/cornerRES.lib res_{passive}
.lib {models}/cornerCAP.lib cap_{passive}
.option method=gear reltol=1e-4
.temp {temp}
.param vdd={vdd}
{includes}
xldo vin vout vref en byp 0 ldo
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
ren vin en 1k
vbyp byp0 0 {bypass_level}
rbyp byp0 byp 1k
cload vout 0 100p
"""

STAIRCASE = """vin vin 0 pwl(0 0 10u {vdd})
vstair stair 0 pwl({stair})
bload vout 0 i=v(stair)*tanh(max(v(vout),0)/50m)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 20n {stop} 0 5n uic
wrdata settled.txt all
.endc
.end
"""

OPERATING_POINT = """vin vin 0 {vdd}
.param iload=0.1m
iload vout 0 {{iload}}
{nodesets}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
alterparam iload={load}m
reset
op
wrdata op.txt all
.endc
.end
"""


def stair_points():
    points, at = [(0.0, LOADS[0])], START
    for load in LOADS:
        points += [(at, points[-1][1]), (at + EDGE, load)]
        at += STAIR
    return points, at


# the drawn cells are simulated from their extractions, whose nets carry the schematic's names,
# a subcell's nets joined to the instance by "_" (xsw1.net1 becomes xsw1_net1); a device's inner
# node (a capacitor's xc1.1) is renumbered there, so it gets no guess
DRAWN = ("xldo.xcvar.", "xldo.xcac.xcore.")


def guessed(name):
    """A node of the regulator's own or a net of a drawn cell, not a device's inner node."""
    if "#" in name:
        return False
    if name.startswith(DRAWN):
        return not name.rsplit(".", 1)[1].isdigit()
    return name.startswith("xldo.") or name == "vout"


def extracted(name):
    """The name of a node in the netlist that the benches simulate."""
    for cell in DRAWN:
        if name.startswith(cell):
            return cell + name[len(cell):].replace(".", "_")
    return name


def read_ends(table):
    """Node voltages at the end of each stair, by load, of the nodes that have settled there.

    Some detector nodes drift for tens of microseconds on leakage-sized currents, and a guess
    taken while they move leads Newton's method astray, so a node that moved by more than
    SETTLED in the last microsecond of a stair gets no guess at that stair.
    """
    lines = [line.split() for line in table.read_text().splitlines() if line.strip()]
    names, rows = lines[0], np.array([[float(word) for word in line] for line in lines[1:]])
    if rows.shape[1] != len(names):
        sys.exit(f"nodesets: {table} is garbled")
    time = rows[:, 0]
    ends, at = {}, START
    for load in LOADS:
        at += STAIR
        row = rows[np.searchsorted(time, at - 0.1e-6)]
        earlier = rows[np.searchsorted(time, at - 1.1e-6)]
        ends[load] = {name: value for name, value, old in zip(names, row, earlier)
                      if guessed(name) and abs(value - old) < SETTLED}
        if "vout" not in ends[load]:
            sys.exit(f"nodesets: {table.parent.name} has not settled at {load} mA")
        if abs(ends[load]["vout"] - 1.2) > 0.06:
            sys.exit(f"nodesets: {table.parent.name} is at {ends[load]['vout']:.3f} V at {load} mA, not near 1.2 V")
    return ends


def solve(folder, deck, vdd, load, ends, wanted, shunt=False):
    """The operating point at one load, seeded with the staircase's settled voltages there.

    With shunt, 1 pS from every node to ground helps Newton's method past the nanoamp nodes;
    it moves the solution by picoamps, which a guess can carry.
    """
    nodesets = "\n".join(f".nodeset v({name})={value:.6g}" for name, value in ends.items())
    if shunt:
        nodesets += "\n.option rshunt=1e12"
    run = folder / f"op_{load:g}{'_shunt' if shunt else ''}"
    run.mkdir(exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT.read_text())
    (run / "run.sp").write_text(deck + OPERATING_POINT.format(vdd=vdd, load=load, nodesets=nodesets))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    (run / "run.log").write_text(result.stdout + result.stderr)
    table = run / "op.txt"
    if result.returncode != 0 or not table.is_file():
        return None
    lines = table.read_text().split("\n")
    names, values = lines[0].split(), lines[1].split()
    if len(names) != len(values):
        sys.exit(f"nodesets: {table} is garbled")
    solved = {name: float(value) for name, value in zip(names, values) if name in wanted}
    if abs(solved.get("vout", 0.0) - 1.2) > 0.06:
        sys.exit(f"nodesets: the operating point in {run} is not near 1.2 V")
    return solved


def settle(corner, bypass):
    name, vdd, process, temp, passive = corner
    folder = ROOT / "build" / "nodesets" / f"{name}_{'bypass' if bypass else 'active'}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text())
    includes = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
    includes += [ROOT / "spice" / "ldo.spice"]
    points, stop = stair_points()
    stair = " ".join(f"{time:.4g} {load * 1e-3:.4g}" for time, load in points)
    setup = SETUP.format(models=MODELS, process=process, passive=passive, temp=temp, vdd=vdd,
                         bypass_level=vdd if bypass else 0,
                         includes="\n".join(f".include {path}" for path in includes))
    (folder / "run.sp").write_text("nodeset source: start-up and load staircase\n" + setup
                                   + STAIRCASE.format(vdd=vdd, stair=stair, stop=f"{stop:.4g}"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    (folder / "run.log").write_text(result.stdout + result.stderr)
    table = folder / "settled.txt"
    if result.returncode != 0 or not table.is_file():
        sys.exit(f"nodesets: the run in {folder} failed, see its run.log")
    ends = read_ends(table)
    wanted = {name for name in table.read_text().split("\n", 1)[0].split() if guessed(name)}
    op_deck = "nodeset source: operating points seeded from the staircase\n" + setup
    # each load is seeded from the last load solved, which is nearer than the transient's voltages
    solved, seed = {}, ends[LOADS[0]]
    for load in LOADS:
        solved[load] = (solve(folder, op_deck, vdd, load, seed, wanted)
                        or solve(folder, op_deck, vdd, load, ends[load], wanted)
                        or solve(folder, op_deck, vdd, load, seed, wanted, shunt=True)
                        or solve(folder, op_deck, vdd, load, ends[load], wanted, shunt=True))
        if solved[load] is None:
            # an unsolved load keeps the staircase's settled voltages, and the last load's solution
            # where the staircase had not settled; its benches then solve from those
            print(f"nodesets: no operating point at {load} mA in {folder}; its guesses are the staircase's settled voltages")
            solved[load] = {**seed, **ends[load]}
            continue
        seed = solved[load]
    return solved


def by_load(ends, node):
    """Nested choice on guess_load, each load's value up to halfway to the next load."""
    text = f"{ends[LOADS[-1]][node]:.5g}"
    for low, high in reversed(list(zip(LOADS[:-1], LOADS[1:]))):
        text = f"(guess_load<{(low + high) / 2:.3g}m ? {ends[low][node]:.5g} : {text})"
    return text


def main():
    runs = [(corner, bypass) for corner in CORNERS for bypass in (False, True)]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda run: settle(*run), runs))
    ends = {(corner[0], bypass): result for (corner, bypass), result in zip(runs, results)}
    nodes = sorted(set.intersection(*(set(result[load]) for result in results for load in LOADS)))
    out = ["* generated by tools/nodesets.py from operating points seeded by start-up and load staircase runs; do not edit",
           ".param nodeset_hot=0 guess_load=10m guess_bypass=0"]
    for node in nodes:
        choice = {}
        for corner in CORNERS:
            active, bypass = ends[(corner[0], False)], ends[(corner[0], True)]
            choice[corner[0]] = f"(guess_bypass>0.5 ? {by_load(bypass, node)} : {by_load(active, node)})"
        out.append(f".nodeset v({extracted(node)})={{vdd<1.7 ? (nodeset_hot>0.5 ? {choice['ss_hot']} : {choice['ss_cold']}) : "
                   f"(vdd<1.9 ? {choice['tt']} : {choice['ff_hot']})}}")
    target = ROOT / "build" / "nodeset.inc"
    target.write_text("\n".join(out) + "\n")
    print(f"nodesets: {len(nodes)} nodes at {len(runs)} corners and modes written to {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
