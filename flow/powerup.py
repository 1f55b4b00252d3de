#!/usr/bin/env python3
"""Power-up state for the registers without a reset in a routed netlist."""
import random
import re
import sys

# Registers on CLK load a known value within two CLK cycles, and those on the divided clock and STEP take longer.
EARLY = {"count", "mode_clk", "ack_clk", "fast_on", "want_slow_held"}
EARLY_NS = 2200
LATE_NS = 12000
SEED = 11

# With --zero, every register starts at 0, as in the co-simulated controller, for a run that replays its inputs
zero = "--zero" in sys.argv[3:]
netlist, include = sys.argv[1:3]
cell = re.compile(r"^\s*sky130_fd_sc_hd__(e?dfxtp)_\d+\s+(\\\S+|\w+)\s*\(")
random.seed(SEED)
forces, releases = [], {EARLY_NS: [], LATE_NS: []}

# Registers without a reset pin
with open(netlist) as source:
    for line in source:
        match = cell.match(line)
        if not match:
            continue
        name = match.group(2)
        base = re.sub(r"\[\d+\].*|\$.*", "", name.lstrip("\\"))
        path = f"dut.{name} .Q" if name.startswith("\\") else f"dut.{name}.Q"
        forces.append(f"        force {path} = 1'b{0 if zero else random.randint(0, 1)};")
        releases[EARLY_NS if base in EARLY else LATE_NS].append(f"        release {path};")

if not forces:
    sys.exit(f"powerup: no register without a reset in {netlist}")

# Force them at time zero, then release each once its own clock has loaded a known value
with open(include, "w") as out:
    out.write("    initial begin\n")
    out.write("\n".join(forces) + "\n")
    elapsed = 0
    for time_ns in sorted(releases):
        out.write(f"        #{time_ns - elapsed};\n")
        out.write("\n".join(releases[time_ns]) + "\n")
        elapsed = time_ns
    out.write("    end\n")
print(f"powerup: {len(forces)} registers without a reset set " + ("to 0" if zero else f"at random (seed {SEED})"))
