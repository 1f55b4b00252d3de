#!/usr/bin/env python3
"""HALIS model bench: SNDR of the real-number model at 1 MHz and 125 kHz."""

import argparse
import os
import pathlib
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.dont_write_bytecode = True

from halis import blocks, spectrum  # noqa: E402

SOURCES = ["rtl/halis_ctrl.sv", "rtl/halis_clock_gate.sv", "rtl/halis_model.sv", "benches/model_tb.sv"]
RUNS = [("sndr_db", 0, "1 MHz"), ("sndr_slow_db", 1, "125 kHz")]


class BenchError(RuntimeError):
    pass


def local(path):
    """A path as the tools see it from ROOT, where they run, so that logs hold no machine path"""
    return os.path.relpath(path, ROOT)


def run(command, log_path, limit):
    """Run one tool, keep its output in a log, and fail on a non-zero exit."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, timeout=limit)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran past {limit} s, see {local(log_path)}")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {local(log_path)}:\n"
                         + "".join(open(log_path).readlines()[-5:]))
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    return finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime


def build(simulator, out):
    """Compile the controller, the model and the testbench, and give the command that runs them."""
    if simulator == "icarus":
        binary = out / "model.vvp"
        run(["iverilog", "-g2012", "-o", local(binary), *SOURCES], out / "compile.log", 120)
        return ["vvp", "-n", local(binary)]
    folder = out / "verilator"
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "model_tb",
         "-Mdir", local(folder), "-MAKEFLAGS", "--no-print-directory", "-o", "model_tb", *SOURCES],
        out / "compile.log", 600)
    return [local(folder / "model_tb")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="?", help="model parameter file, one 'name = value' a line")
    parser.add_argument("--slow-params", help="parameter file for the 125 kHz run (default: the same file)")
    parser.add_argument("--blocks", action="store_true",
                        help="take both parameter files from block runs on $SIGNOFF_HEADER and $SIGNOFF_NETLIST")
    parser.add_argument("--dc", type=float, help="convert this one input (in VR) instead of the sine, and print its code")
    parser.add_argument("--mode", type=int, default=0, choices=[0, 1], help="MODE of a --dc conversion")
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--record", type=int, default=4096, help="conversions in each record")
    parser.add_argument("--cycles", type=int, default=67, help="sine periods in each record, odd")
    parser.add_argument("--amplitude", type=float, default=0.977, help="sine amplitude in VR")
    parser.add_argument("--seed", type=int, help="noise seed (default: $SIGNOFF_SEED, else 1)")
    parser.add_argument("--simulator", default="icarus", choices=["icarus", "verilator"])
    arguments = parser.parse_args(argv)

    out = arguments.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        print("model: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    out = pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    seed = arguments.seed if arguments.seed is not None else int(os.environ.get("SIGNOFF_SEED") or 1)
    vr = float(os.environ.get("SIGNOFF_VR") or 0.5)
    if arguments.cycles % 2 == 0 or arguments.record % 2:
        print("model: the record must be even and hold an odd number of sine periods", file=sys.stderr)
        return 2

    try:
        # Take the parameters from the block runs, or from the files given
        if arguments.blocks:
            header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
            if not (header and netlist):
                raise BenchError("--blocks needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
            measured = blocks.measure(out, header, netlist, float(os.environ.get("SIGNOFF_TEMP") or 27))
            sources = blocks.write_params(measured, out, os.environ.get("SIGNOFF_CORNER", "?"),
                                          os.environ.get("SIGNOFF_SEED"))
        elif arguments.params:
            sources = [arguments.params, arguments.slow_params or arguments.params]
        else:
            raise BenchError("give a parameter file or --blocks")

        # Keep the parameters beside the results
        params = [out / "model_params.txt", out / "model_params_slow.txt"]
        for source, copy in zip(sources, params):
            if pathlib.Path(source).resolve() != copy:
                shutil.copyfile(source, copy)
        print(f"model: parameters {local(sources[0])} and {local(sources[1])}, seed {seed}, VR {vr} V, "
              f"work folder {local(out)}",
              flush=True)

        simulation = build(arguments.simulator, out)

        # Convert one DC input
        if arguments.dc is not None:
            inputs = out / "dc_input.txt"
            inputs.write_text(f"{arguments.dc * vr:.9f}\n")
            codes = out / "codes_dc.txt"
            codes.unlink(missing_ok=True)
            run([*simulation, f"+codes={local(codes)}", f"+inputs={local(inputs)}", f"+mode={arguments.mode}",
                 f"+vr={vr}", f"+model_params={local(params[arguments.mode])}", f"+model_seed={seed}"],
                out / "run_dc.log", 600)
            rows = [line.split() for line in codes.read_text().splitlines() if line and not line.startswith("#")]
            if len(rows) != 1 or len(rows[0]) != 2:
                raise BenchError(f"{local(codes)} does not hold one code")
            print(f"code = {int(rows[0][1])}")
            return 0

        figures = {}
        for name, mode, label in RUNS:
            codes = out / f"codes_mode{mode}.txt"
            codes.unlink(missing_ok=True)
            print(f"model: {arguments.record} conversions at {label}", flush=True)
            seconds = run([*simulation, f"+codes={local(codes)}", f"+mode={mode}", f"+vr={vr}",
                           f"+record={arguments.record}", f"+cycles={arguments.cycles}",
                           f"+amplitude={arguments.amplitude}", f"+model_params={local(params[mode])}",
                           f"+model_seed={seed}"],
                          out / f"run_mode{mode}.log", 600)
            record, header = spectrum.read_record(codes)
            if len(record) != arguments.record:
                raise BenchError(f"{local(codes)} holds {len(record)} codes, not {arguments.record}")
            result = spectrum.measure(record, header.get("cycles"))
            print(f"model: {label}, {seconds:.1f} s of CPU, signal {result['signal_dbfs']:.2f} dBFS, "
                  f"SFDR {result['sfdr_db']:.1f} dB, ENOB {result['enob']:.2f}", flush=True)
            figures[name] = result["sndr_db"]
    except (OSError, BenchError, blocks.BlockError, spectrum.RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
