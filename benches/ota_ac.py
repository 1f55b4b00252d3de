# OTA loop figures on the bias cell's own currents
import os
import re
import subprocess
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CURRENTS = ["ota_fast", "cmfb_fast", "cmp_fast", "ota_slow", "cmfb_slow", "cmp_slow"]
FIGURES = ["gain_fast_db", "gain_slow_db", "pm_fast_deg", "pm_slow_deg", "cm_pm_fast_deg", "cm_pm_slow_deg"]

benches = Path(__file__).resolve().parent
folder = Path(os.environ["SIGNOFF_DIR"])
header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]
# Every network, or with --reset the two halves of the reset cycle alone
decks = "ota_ac_reset" if sys.argv[1:] == ["--reset"] else "ota_ac"
if sys.argv[1:] not in ([], ["--reset"]):
    sys.exit("usage: ota_ac.py [--reset]")


def simulate(name, deck, extra=""):
    """Run one deck of this folder on the corner's models and cells, and return its output."""
    lines = (benches / deck).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    # Name the includes from the run folder, where ngspice runs, so the deck holds no machine path
    includes = [f'.include "{os.path.relpath(path, folder)}"' for path in (header, netlist)]
    text = "\n".join([lines[0], *includes, *body, extra, ".end", ""])
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode or re.search(r"(?im)^\s*error\b|fatal", output):
        sys.exit(f"{name}: ngspice failed, see {name}.log in the run folder")
    return output


def value(output, name):
    found = re.findall(rf"(?im)^{name}\s*=\s*({NUMBER})", output)
    if not found:
        sys.exit(f"no value of {name}")
    return float(found[-1])


# Bias currents from a transient of the bias cell and the clock generator
print("running the bias transient", flush=True)
bias = simulate("bias", "ota_bias.sp")
currents = {name: value(bias, name) for name in CURRENTS}
for name, amps in currents.items():
    print(f"ib_{name}_na = {amps * 1e9:.4g}")

# A bias cell that did not start would hand the loops no current at all.
if currents["ota_fast"] < 100e-9 or currents["ota_slow"] < 12e-9:
    sys.exit("the bias cell did not start")

# Loop gains with those currents, one mode at a time
extra = ".param " + " ".join(f"{name}={amps:.6g}" for name, amps in currents.items())
figures = {}
for mode in ["fast", "slow"]:
    print(f"running the {mode} loop gains", flush=True)
    loops = simulate(f"loops_{mode}", f"{decks}_{mode}.sp", extra)
    for line in loops.splitlines():
        if re.match(rf"(int|hold|rst|rstb|inv0|inv2)_{mode}_(dm|cm): ", line):
            print(line)
    for name in FIGURES:
        if f"_{mode}_" in name:
            figures[name] = value(loops, name)

# A figure still at the deck's starting value of 1e9 had no network to judge it.
for name in FIGURES:
    if figures[name] >= 1e8:
        sys.exit(f"{name}: no network gave a value")
    print(f"{name} = {figures[name]:.6g}")
