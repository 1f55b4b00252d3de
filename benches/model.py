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

from halis import spectrum  # noqa: E402

SOURCES = ["rtl/halis_ctrl.sv", "rtl/halis_model.sv", "benches/model_tb.sv"]
RUNS = [("sndr_db", 0, "1 MHz"), ("sndr_slow_db", 1, "125 kHz")]


class BenchError(RuntimeError):
    pass


def run(command, log_path, limit):
    """Run one tool, keep its output in a log, and fail on a non-zero exit."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, timeout=limit)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran past {limit} s, see {log_path}")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_path}:\n"
                         + "".join(open(log_path).readlines()[-5:]))
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    return finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime


def build(simulator, out):
    """Compile the controller, the model and the testbench, and give the command that runs them."""
    if simulator == "icarus":
        binary = out / "model.vvp"
        run(["iverilog", "-g2012", "-o", str(binary), *SOURCES], out / "compile.log", 120)
        return ["vvp", "-n", str(binary)]
    folder = out / "verilator"
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "model_tb",
         "-Mdir", str(folder), "-o", "model_tb", *SOURCES], out / "compile.log", 600)
    return [str(folder / "model_tb")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameter file, one 'name = value' a line")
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
        # Keep the parameters beside the results
        params = out / "model_params.txt"
        shutil.copyfile(arguments.params, params)
        print(f"model: parameters {arguments.params}, seed {seed}, VR {vr} V, work folder {out}", flush=True)

        simulation = build(arguments.simulator, out)

        figures = {}
        for name, mode, label in RUNS:
            codes = out / f"codes_mode{mode}.txt"
            codes.unlink(missing_ok=True)
            print(f"model: {arguments.record} conversions at {label}", flush=True)
            seconds = run([*simulation, f"+codes={codes}", f"+mode={mode}", f"+vr={vr}",
                           f"+record={arguments.record}", f"+cycles={arguments.cycles}",
                           f"+amplitude={arguments.amplitude}", f"+model_params={params}",
                           f"+model_seed={seed}"],
                          out / f"run_mode{mode}.log", 600)
            record, header = spectrum.read_record(codes)
            if len(record) != arguments.record:
                raise BenchError(f"{codes} holds {len(record)} codes, not {arguments.record}")
            result = spectrum.measure(record, header.get("cycles"))
            print(f"model: {label}, {seconds:.1f} s of CPU, signal {result['signal_dbfs']:.2f} dBFS, "
                  f"SFDR {result['sfdr_db']:.1f} dB, ENOB {result['enob']:.2f}", flush=True)
            figures[name] = result["sndr_db"]
    except (OSError, BenchError, spectrum.RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
