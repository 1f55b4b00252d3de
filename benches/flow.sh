#!/usr/bin/env bash
# Controller flow figures
set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
run=$SIGNOFF_DIR/flow
start=$(date +%s)
rm -rf "$run"
flow/run.sh "$run"
elapsed=$(( $(date +%s) - start ))

python3 - "$run" "$elapsed" <<'PYTHON'
import glob
import json
import re
import sys

run, elapsed = sys.argv[1], int(sys.argv[2])

def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)

def one(pattern):
    found = glob.glob(f"{run}/{pattern}")
    if len(found) != 1:
        fail(f"expected one {pattern}, found {len(found)}")
    return found[0]

def figure(path, name):
    match = re.search(rf"^{name} (\S+)$", open(path).read(), re.M)
    if not match:
        fail(f"no {name} in {path}")
    return float(match.group(1))

# Slack with one corner loaded at a time
setup = {corner: figure(f"{run}/timing_{corner}.log", "worst_setup_ns") for corner in ("slow", "fast")}
hold = {corner: figure(f"{run}/timing_{corner}.log", "worst_hold_ns") for corner in ("slow", "fast")}
for corner in setup:
    print(f"flow: {corner} corner, setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns")

# Detailed routing and cell counts from the flow's metrics
route = json.load(open(one("logs/*/*/*/5_2_route.json")))
if "detailedroute__route__drc_errors" not in route:
    fail("no routing violation count in the route metrics")
violations = int(route["detailedroute__route__drc_errors"])
final = json.load(open(one("logs/*/*/*/6_report.json")))
taps = final.get("finish__design__instance__count__class:tap_cell", 0)
cells = final["finish__design__instance__count__stdcell"] - taps
area = final["finish__design__instance__area__stdcell"] - final.get("finish__design__instance__area__class:tap_cell", 0)

# Power from the flow's report, one table for each corner
report = open(one("reports/*/*/*/6_finish.rpt")).read()
power = dict(re.findall(r"^Corner: (\w+)\n(?:(?!Corner:).*\n)*?Total(?: +\S+){3} +(\S+)", report, re.M))
if set(power) != {"slow", "fast"}:
    fail("no power table for each corner in 6_finish.rpt")

print(f"setup_slack_ns = {min(setup.values()):.3f}")
print(f"hold_slack_ns = {min(hold.values()):.3f}")
print(f"route_violations = {violations}")
print(f"cell_count = {cells}")
print(f"cell_area_um2 = {area:.0f}")
print(f"die_area_um2 = {final['finish__design__die__area']:.0f}")
print(f"power_slow_uw = {float(power['slow']) * 1e6:.2f}")
print(f"power_fast_uw = {float(power['fast']) * 1e6:.2f}")
print("flow: power at 1 MHz with OpenSTA's default activity (clocks at their own rates, "
      "every other input 0.1 transitions a clock period, propagated through the logic)")
print(f"run_time_s = {elapsed}")
PYTHON
