#!/usr/bin/env python3
"""Draw an xschem schematic from a leaf cell's device list.

The device list (cells/src/NAME.cir) is a plain SPICE subcircuit of kit devices
with a short reason after each device (after ';').  Every device pin gets a net
label, so the schematic and its netlist carry exactly the devices and nets of
the list, and xschem's kit symbols add the junction areas.
"""

import re
import sys
from pathlib import Path

# pins in the order of each symbol's pin list, which is the SPICE order
SYMBOLS = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)]),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)]),
    "cap_mim_m3_1": ("sky130_fd_pr/cap_mim_m3_1.sym", [("c0", 0, -30), ("c1", 0, 30)]),
    "res_high_po": ("sky130_fd_pr/res_high_po.sym", [("M", 0, 30), ("P", 0, -30), ("B", -20, 0)]),
    "capa": ("devices/capa.sym", [("p", 0, -30), ("m", 0, 30)]),
}
COLUMNS = 6
PITCH_X, PITCH_Y = 420, 220


def parse(text):
    name, ports, devices, notes = None, [], [], []
    for raw in text.splitlines():
        line, _, reason = raw.partition(";")
        line, reason = line.strip(), reason.strip()
        if not line:
            continue
        if line.startswith("*"):
            if name is not None and devices == []:
                notes.append(line.lstrip("* "))
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0].lower() == ".ends":
            break
        elif name is None:
            raise SystemExit(f"device before .subckt: {raw}")
        else:
            devices.append((words, reason))
    if name is None:
        raise SystemExit("no .subckt found")
    return name, ports, devices, notes


def instance(words):
    label = words[0]
    if label[0].upper() == "C" and len(words) >= 4 and "=" not in words[3]:
        return "capa", label, words[1:3], {"value": words[3]}
    params = {k: v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
    plain = [w for w in words[1:] if "=" not in w]
    model = plain[-1]
    if model not in SYMBOLS:
        raise SystemExit(f"{label}: {model} is not a kit device of this project")
    name = label[1:] if label[0].upper() == "X" else label
    return model, name, plain[:-1], params


def draw(text):
    name, ports, devices, notes = parse(text)
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{name}: drawn by tools/mksch.py from cells/src/{name}.cir; edit that file}} 0 -200 0 0 0.4 0.4 {{}}")
    for row, note in enumerate(notes):
        out.append(f"T {{{note}}} 0 {-170 + 20 * row} 0 0 0.25 0.25 {{}}")
    for index, port in enumerate(ports):
        out.append(f"C {{devices/iopin.sym}} -300 {index * 40} 0 0 {{name=p{index} lab={port}}}")
    label = 0
    for index, (words, reason) in enumerate(devices):
        model, device, nodes, params = instance(words)
        symbol, pins = SYMBOLS[model]
        if len(nodes) != len(pins):
            raise SystemExit(f"{words[0]}: {len(nodes)} nodes for {len(pins)} pins")
        x, y = (index % COLUMNS) * PITCH_X, (index // COLUMNS) * PITCH_Y
        if model == "capa":
            attrs = f"name={device} value={params['value']}"
        else:
            params.setdefault("mult", "1")
            if model.endswith("fet_01v8"):
                params.setdefault("nf", "1")
            if model == "cap_mim_m3_1":
                params.setdefault("MF", "1")
            attrs = " ".join([f"name={device}", *(f"{k}={v}" for k, v in params.items()), f"model={model}", "spiceprefix=X"])
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}")
        for (_, dx, dy), node in zip(pins, nodes):
            flip = 1 if dx < 0 else 0
            out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic lab={node}}}")
            label += 1
        if reason:
            out.append(f"T {{{reason}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: mksch.py CELL.cir CELL.sch")
    Path(sys.argv[2]).write_text(draw(Path(sys.argv[1]).read_text()))


if __name__ == "__main__":
    main()
