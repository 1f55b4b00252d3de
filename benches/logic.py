# Controller testbench and reset test in Icarus
import os
import re
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
folder = Path(os.environ["SIGNOFF_DIR"])
sources = [root / "rtl/halis_ctrl.sv", root / "rtl/halis_clock_gate.sv", root / "rtl/halis_model.sv"]
model_params = root / "tests/cases/model_params_ideal.txt"

RUNS = [
    ("bench", "halis_ctrl_tb", root / "benches/logic/halis_ctrl_tb.sv", ["failures"]),
    ("reset", "halis_reset_tb", root / "benches/logic/halis_reset_tb.sv", ["failures", "unknown_outputs"]),
]


def run(name, command):
    """Run one tool in the run folder, keep its output there, and stop the bench if it fails."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode:
        print(output)
        sys.exit(f"{name} failed with exit code {done.returncode}, see {folder / (name + '.log')}")
    return output


def figure(output, name, log):
    found = re.findall(rf"(?m)^{name} = (\d+)$", output)
    if len(found) != 1:
        sys.exit(f"{log} printed {len(found)} values of {name}, expected one")
    return int(found[0])


figures = {"failures": 0, "unknown_outputs": 0}
for name, top, testbench, names in RUNS:
    # Compile and run
    print(f"compiling {testbench.relative_to(root)}", flush=True)
    run(f"{name}_compile", ["iverilog", "-g2012", "-s", top, "-o", f"{name}.vvp", *map(str, sources), str(testbench)])
    print(f"running {top}", flush=True)
    output = run(name, ["vvp", "-n", f"{name}.vvp", f"+model_params={model_params}"])

    # Report its progress lines and failures, then its figures
    for line in output.splitlines():
        if not re.match(r"(failures|unknown_outputs) = ", line) and "sorry:" not in line:
            print(f"  {line}")
    if "$finish called" not in output:
        sys.exit(f"{top} ended without reaching $finish")
    for key in names:
        figures[key] += figure(output, key, f"{name}.log")

for key, value in figures.items():
    print(f"{key} = {value}")
