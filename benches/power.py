#!/usr/bin/env python3
"""HALIS power with the routed controller"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.dont_write_bytecode = True

from halis import agree, blocks  # noqa: E402

FLOW = ROOT / "build" / "flow"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
INPUTS = {"dclk": "clk", "drst_n": "rst_n", "dmode": "mode", "dstep": "step", "dd": "d"}
WINDOWS = [("fast", "1 MHz"), ("slow", "125 kHz")]
CYCLES = 47


class BenchError(RuntimeError):
    pass


def run(command, log, cwd, env=None):
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    (cwd / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed, see {log} in the run folder")
    return result.stdout + result.stderr


def replay(vcd, include):
    """The controller's inputs from ngspice's event record, as timed assignments"""
    text = vcd.read_text()
    codes = dict(re.findall(r"^\$var wire 1 (\S+) (\S+) \$end", text, re.M))
    if set(codes.values()) != set(INPUTS):
        raise BenchError(f"{vcd.name}: expected the nodes {', '.join(INPUTS)}")
    body = text.split("$enddefinitions $end", 1)[1]

    # Group the changes by time, the initial values under $dumpvars at time 0
    times = {}
    time_ps = 0
    for token in body.split():
        if token.startswith("#"):
            time_ps = int(token[1:])
        elif token in ("$dumpvars", "$end"):
            continue
        elif token[0] in "01" and token[1:] in codes:
            times.setdefault(time_ps, []).append(f"{INPUTS[codes[token[1:]]]} = 1'b{token[0]};")
        else:
            raise BenchError(f"{vcd.name}: unreadable change {token} at {time_ps} ps")

    lines = ["    initial begin"]
    now = 0
    edges = 0
    for time_ps in sorted(times):
        lines.append(f"        #{(time_ps - now) / 1000:.3f} " + " ".join(times[time_ps]))
        now = time_ps
        edges += len(times[time_ps])
    lines.append("    end")
    include.write_text("\n".join(lines) + "\n")
    if edges < 100:
        raise BenchError(f"{vcd.name}: only {edges} input edges")
    return edges, now / 1e6


def controller_power(out, name, start, stop):
    """Gate-level run of the routed netlist over one window, then OpenSTA's power at tt"""
    vcd = f"controller_{name}.vcd"
    log = run(["vvp", "-n", "power_tb.vvp", f"+from_ns={start * 1e9:.3f}", f"+to_ns={stop * 1e9:.3f}",
               f"+vcd={vcd}"], f"controller_{name}_sim.log", out)
    match = re.search(r"^power_tb: DONE (\S+) ns from the window's start, (\d+) inside, code = (-?\d+)$", log, re.M)
    if "SDF ERROR" in log:
        raise BenchError(f"controller_{name}_sim.log: the SDF does not match the routed netlist")
    if not match or "unknown" in log:
        raise BenchError(f"controller_{name}_sim.log: the routed controller did not finish cleanly")

    # The routed netlist must end the same conversions as the co-simulated controller, within a few gate delays
    lag, inside = float(match.group(1)), int(match.group(2))
    if abs(lag) > 20 or inside:
        raise BenchError(f"controller_{name}_sim.log: DONE {lag:.3f} ns from the converter's, {inside} inside")

    # Clock STEP at the window's rate, a conversion being 47 STEP cycles
    step_ns = (stop - start) * 1e9 / CYCLES
    env = dict(os.environ, POWER_LIB=str(LIBERTY), POWER_VCD=vcd, POWER_STEP_NS=f"{step_ns:.3f}",
               POWER_NETLIST=os.path.relpath(FLOW / "halis_ctrl.v", out),
               POWER_SDC=os.path.relpath(FLOW / "halis_ctrl.sdc", out),
               POWER_SPEF=os.path.relpath(FLOW / "halis_ctrl.spef", out))
    report = f"controller_{name}_power.log"
    script = os.path.relpath(ROOT / "benches" / "controller_power.tcl", out)
    log = run(["sta", "-no_init", "-no_splash", "-exit", script], report, out, env)
    total = re.search(r"^Total(?: +\S+){3} +(\S+)", log, re.M)
    annotated = re.search(r"Annotated (\d+) pin activities", log)
    if not total or re.search(r"^Error", log, re.M):
        raise BenchError(f"{report}: no total power")
    if not annotated or int(annotated.group(1)) == 0:
        raise BenchError(f"{report}: no activity taken from {vcd}")
    (out / vcd).unlink()
    return float(total.group(1)) * 1e6, int(annotated.group(1))


def main():
    out = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (out and header and netlist):
        sys.exit("power: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST are needed")
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(blocks.SPICEINIT)

    try:
        # Check the routed controller
        needed = ["halis_ctrl.v", "halis_ctrl.spef", "halis_ctrl.sdc", "halis_ctrl_typical.sdf"]
        missing = [name for name in needed if not (FLOW / name).is_file()]
        if missing:
            raise BenchError(f"no {', '.join(missing)} in build/flow, run make flow first")
        if subprocess.run(["make", "-q", "build/flow/halis_ctrl.v"], cwd=ROOT, capture_output=True).returncode:
            raise BenchError("build/flow is older than the controller's sources, run make flow first")
        if not LIBERTY.is_file():
            raise BenchError(f"no {LIBERTY.name} under PDK_ROOT")

        # Run the converter with the co-simulated controller
        print("power: converter at 1 MHz, then 125 kHz", flush=True)
        figures = blocks.run_deck(None, "power", out, header, netlist, agree.inline(ROOT / "benches" / "power.sp"))
        blocks.need(figures, ["analog_fast_uw", "analog_slow_uw", "fast_from", "fast_to", "slow_from", "slow_to"],
                    "power")

        # Replay its controller inputs into the routed netlist
        edges, last_us = replay(out / "power_inputs.vcd", out / "power_inputs.vh")
        print(f"power: {edges} controller input edges up to {last_us:.1f} us", flush=True)
        run(["python3", os.path.relpath(ROOT / "flow" / "powerup.py", out),
             os.path.relpath(FLOW / "halis_ctrl.v", out), "powerup.vh", "--zero"], "powerup.log", out)
        verilog = KIT / "verilog"
        run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-Tmax",
             "-DSKY130_FD_SC_HD__LPFLOW_BLEEDER_1_TIMING_V",
             f"-DSDF_FILE=\"{os.path.relpath(FLOW / 'halis_ctrl_typical.sdf', out)}\"", "-I.",
             "-o", "power_tb.vvp", os.path.relpath(ROOT / "benches" / "power_tb.sv", out),
             os.path.relpath(FLOW / "halis_ctrl.v", out),
             str(verilog / "primitives.v"), str(verilog / "sky130_fd_sc_hd.v")], "power_tb.build.log", out)

        # Add the controller over the same conversions
        results = {}
        for name, rate in WINDOWS:
            print(f"power: routed controller over the {rate} conversion", flush=True)
            controller, annotated = controller_power(out, name, figures[f"{name}_from"], figures[f"{name}_to"])
            print(f"power: {annotated} pins annotated from the gate-level run", flush=True)
            results[name] = (figures[f"analog_{name}_uw"], controller)
    except (BenchError, blocks.BlockError) as error:
        sys.exit(f"power: {error}")

    print("power: analog cells from VDD in the converter run, with the controller co-simulated as logic; controller "
          "from OpenSTA at tt (sky130_fd_sc_hd__tt_025C_1v80) on the routed netlist and its SPEF, with every net's "
          "activity from an Icarus run of that netlist with the tt SDF and this run's own controller inputs, over the "
          "same conversions, and 10 fF on each output")
    for name, (analog, controller) in results.items():
        print(f"analog_{name}_uw = {analog:.4f}")
        print(f"controller_{name}_uw = {controller:.4f}")
        print(f"{name}_uw = {analog + controller:.4f}")
    for name in ["fast_conversion_us", "slow_conversion_us"]:
        print(f"{name} = {figures[name]:.4f}")
    for rate in ["fast", "slow"]:
        for source in ["vrp", "vrn", "vcm", "vinp", "vinn"]:
            key = f"{rate}_{source}_na"
            if key in figures:
                print(f"{key} = {figures[key]:.4f}")


if __name__ == "__main__":
    main()
