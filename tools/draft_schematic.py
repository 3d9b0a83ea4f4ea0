#!/usr/bin/env python3
"""Place an xschem schematic and symbol from a draft SPICE subcircuit.

Used once per leaf cell: the schematic it writes is the source from then on and is
edited in xschem. Devices go on a grid, each pin on a short wire with a net label,
and the comment line above a device is placed as text beside it.
"""
import argparse
import re
import sys
from pathlib import Path

PINS = {
    "sg13_hv_pmos": [("D", 20, 30, 0, 20), ("G", -20, 0, -20, 0), ("S", 20, -30, 0, -20), ("B", 20, 0, 20, 0)],
    "sg13_hv_nmos": [("D", 20, -30, 0, -20), ("G", -20, 0, -20, 0), ("S", 20, 30, 0, 20), ("B", 20, 0, 20, 0)],
    "rhigh": [("P", 0, -30, 0, -20), ("M", 0, 30, 0, 20)],
    "rppd": [("P", 0, -30, 0, -20), ("M", 0, 30, 0, 20)],
    "cap_cmim": [("c0", 0, -30, 0, -20), ("c1", 0, 30, 0, 20)],
    "cparasitic": [("c0", 0, -30, 0, -20), ("c1", 0, 30, 0, 20)],
}
SYMBOL = {
    "sg13_hv_pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "sg13_hv_nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "rhigh": "sg13g2_pr/rhigh.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cap_cmim": "sg13g2_pr/cap_cmim.sym",
    "cparasitic": "sg13g2_pr/cap_cpara.sym",
}
PITCH_X = 260
PITCH_Y = 200
COLUMNS = 6


def evaluate(text, params):
    """Resolve {expr} and bare parameter names against .param values."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    if text in params:
        return params[text]
    return text


def parse(path, params):
    lines = Path(path).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    cell, ports, devices, comment = None, [], [], None
    for line in joined:
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            comment = stripped.lstrip("*").strip()
            continue
        low = stripped.lower()
        if low.startswith(".param"):
            for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", stripped[6:]):
                params[key] = value
            continue
        if low.startswith(".subckt"):
            words = stripped.split()
            cell, ports = words[1], [w for w in words[2:] if "=" not in w]
            continue
        if low.startswith(".ends"):
            break
        if cell is None or not stripped[0] in "xX":
            continue
        body, _, tail = stripped.partition(";")
        if tail.strip():
            comment = tail.strip()
        words = body.split()
        model_index = next(i for i, w in enumerate(words) if w in PINS)
        nodes = words[1:model_index]
        values = dict(re.findall(r"(\w+)=(\S+)", " ".join(words[model_index + 1:])))
        values = {k: evaluate(v, params) for k, v in values.items()}
        devices.append((words[0][1:], words[model_index], nodes, values, comment))
        comment = None
    if cell is None:
        sys.exit(f"{path}: no .subckt")
    return cell, ports, devices


def attributes(name, model, nodes, values):
    if model.startswith("sg13_hv"):
        return (f"name={name} l={values['l']} w={values['w']} ng={values.get('ng', 1)} "
                f"m={values.get('m', 1)} model={model} spiceprefix=X")
    if model in ("rhigh", "rppd"):
        return (f"name={name} w={values['w']} l={values['l']} model={model} body={nodes[2]} "
                f"spiceprefix=X b={values.get('b', 0)} m={values.get('m', 1)}")
    if model == "cap_cmim":
        return f"name={name} model=cap_cmim w={values['w']} l={values['l']} m={values.get('m', 1)} spiceprefix=X"
    return f"name={name} model=cparasitic C={values['c']} spiceprefix=X"


def schematic(cell, ports, devices, directions):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, port in enumerate(ports):
        kind = {"in": "ipin.sym", "out": "opin.sym"}.get(directions.get(port), "iopin.sym")
        out.append(f"C {{{kind}}} -300 {index * 20} 0 0 {{name=p{index + 1} lab={port}}}")
    label = 0
    for index, (name, model, nodes, values, comment) in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        out.append(f"C {{{SYMBOL[model]}}} {x} {y} 0 0 {{{attributes(name, model, nodes, values)}}}")
        for (pin, px, py, dx, dy), net in zip(PINS[model], nodes):
            x1, y1 = x + px, y + py
            x2, y2 = x1 + dx, y1 + dy
            label += 1
            out.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
            flip = 1 if dx > 0 else 0
            out.append(f"C {{lab_pin.sym}} {x2} {y2} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")
        if comment:
            out.append(f"T {{{comment}}} {x - 40} {y + 62} 0 0 0.15 0.15 {{}}")
    return "\n".join(out) + "\n"


def symbol(cell, ports, directions):
    half = (len(ports) + 1) // 2
    left, right = ports[:half], ports[half:]
    height = half * 20 + 20
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}",
           f"B 4 -80 -20 80 {height - 20} {{}}",
           f"T {{@symname}} -60 {height - 15} 0 0 0.25 0.25 {{}}",
           f"T {{@name}} -60 -40 0 0 0.25 0.25 {{}}"]
    for side, names, x in (("left", left, -100), ("right", right, 100)):
        for row, port in enumerate(names):
            y = row * 20
            inner = x + 20 if side == "left" else x - 20
            out.append(f"L 4 {x} {y} {inner} {y} {{}}")
            out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={directions.get(port, 'inout')}}}")
            text_x = inner + 5 if side == "left" else inner - 5
            out.append(f"T {{{port}}} {text_x} {y - 5} 0 {0 if side == 'left' else 1} 0.15 0.15 {{}}")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("draft")
    parser.add_argument("--params", action="append", default=[])
    parser.add_argument("--inputs", default="")
    parser.add_argument("--outputs", default="")
    parser.add_argument("--out", default="xschem")
    args = parser.parse_args()
    params = {}
    for path in args.params:
        parse_params = Path(path).read_text()
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", parse_params.replace(".param", " ")):
            params[key] = value
    cell, ports, devices = parse(args.draft, params)
    directions = {p: "in" for p in args.inputs.split(",") if p}
    directions.update({p: "out" for p in args.outputs.split(",") if p})
    unresolved = [(n, k, v) for n, _, _, vals, _ in devices for k, v in vals.items() if "{" in v or v.isidentifier()]
    if unresolved:
        sys.exit(f"unresolved parameters: {unresolved}")
    out = Path(args.out)
    (out / f"{cell}.sch").write_text(schematic(cell, ports, devices, directions))
    (out / f"{cell}.sym").write_text(symbol(cell, ports, directions))
    print(f"{cell}: {len(devices)} devices, {len(ports)} ports")


if __name__ == "__main__":
    main()
