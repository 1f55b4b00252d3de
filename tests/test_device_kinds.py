"""Device kinds of the analog cells against the specification's device list.

The specification's first requirement allows nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po in the analog
blocks. This test reads the schematic netlist of every analog cell, with the leaves that xschem writes into it, and
the device netlist extracted from every drawn layout (`make netlists extracted`, which `make test` runs first). It
fails on any other device model, on an element that is neither a listed device, a subcircuit of the same netlist
nor a wire load, and on a missing netlist. Wire loads are the ideal capacitors named Cwire* that the drawings of
the cells without a layout keep in place of their wiring. The levels above the cells (the files in spice/) hold
only subcircuit calls and are not read here.
"""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# The kit's names of the four listed devices; res_high_po also comes in fixed widths (res_high_po_0p35 ...).
LISTED = re.compile(r"sky130_fd_pr__(nfet_01v8|pfet_01v8|cap_mim_m3_1|res_high_po(_\d+p\d+)?)")


def make_list(path, name):
    """The words of a list variable of a makefile, such as CELLS := ota cmfb."""
    match = re.search(rf"^{name}\s*:=\s*(.+)$", (ROOT / path).read_text(), re.MULTILINE)
    assert match, f"{path} has no {name} list"
    return match.group(1).split()


def statements(text):
    """The netlist's lines with continuations joined, comments dropped and case folded."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def outside_list(path):
    """Each element of the netlist that is not a listed device, a subcircuit of its own or a wire load."""
    lines = statements(path.read_text())
    subcircuits = {line.split()[1] for line in lines if line.startswith(".subckt")}
    found = []
    for line in lines:
        words = line.split()
        if line.startswith("."):
            continue
        if words[0].startswith("x"):
            # The model is the last word before the first parameter.
            head = next((index for index, word in enumerate(words) if "=" in word), len(words))
            model = words[head - 1]
            if not (LISTED.fullmatch(model) or model in subcircuits):
                found.append(f"{words[0]} {model}")
        elif not words[0].startswith("cwire"):
            found.append(words[0])
    return found


CELLS = make_list("Makefile", "CELLS")
LAYOUTS = make_list("mk/layout.mk", "LAYOUTS")
NETLISTS = [f"build/netlist/{cell}.spice" for cell in CELLS] + [f"build/ext/{cell}.spice" for cell in LAYOUTS]


def test_every_analog_cell_is_read():
    assert {"ota", "cmfb", "intcap", "comparator", "sardac", "scbm", "clockgen"} <= set(CELLS)
    assert {"ota", "cmfb", "intcap"} <= set(LAYOUTS)


@pytest.mark.parametrize("netlist", NETLISTS)
def test_only_listed_devices(netlist):
    path = ROOT / netlist
    assert path.is_file() and path.stat().st_size > 0, f"{netlist} is missing; make netlists extracted writes it"
    devices = [line for line in statements(path.read_text()) if line[0] in "xc"]
    assert devices, f"{netlist} holds no device"
    assert outside_list(path) == [], f"{netlist} holds devices outside the specification's list"
