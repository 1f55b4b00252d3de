#!/usr/bin/env python3
"""HALIS model linearity: DNL and INL by code density over a slow ramp."""

import argparse
import pathlib
import shutil
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.dont_write_bytecode = True

from benches.model import BenchError, build, local, run  # noqa: E402
from halis import spectrum  # noqa: E402


def linearity(codes, low, high):
    """DNL and end-point INL in LSB13 of the codes from low to high, from their hit counts."""
    codes = np.asarray(codes, dtype=int)
    codes = codes[(codes >= low) & (codes <= high)]
    hits = np.bincount(codes - low, minlength=high - low + 1)
    inner = hits.astype(float)
    if inner.sum() == 0:
        raise BenchError("no codes fell inside the measured range")
    dnl = inner / inner.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], len(inl))
    return dnl, inl, hits


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameter file, one 'name = value' a line")
    parser.add_argument("--out", required=True, help="work folder")
    parser.add_argument("--record", type=int, default=131072, help="conversions over the ramp")
    parser.add_argument("--mode", type=int, default=0, choices=[0, 1], help="1 for 125 kHz")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--simulator", default="icarus", choices=["icarus", "verilator"])
    arguments = parser.parse_args(argv)

    out = pathlib.Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        params = out / "model_params.txt"
        shutil.copyfile(arguments.params, params)
        print(f"model-linearity: compiling for {arguments.simulator}, work folder {local(out)}", flush=True)
        simulation = build(arguments.simulator, out)

        codes_path = out / "codes_ramp.txt"
        print(f"model-linearity: {arguments.record} conversions over a ramp from -1.01 to +1.01 VR", flush=True)
        seconds = run([*simulation, f"+codes={local(codes_path)}", "+waveform=ramp",
                       f"+record={arguments.record}", f"+mode={arguments.mode}", f"+model_params={local(params)}",
                       f"+model_seed={arguments.seed}"], out / "run_ramp.log", 3600)
        codes, _ = spectrum.read_record(codes_path)
        if len(codes) != arguments.record:
            raise BenchError(f"{local(codes_path)} holds {len(codes)} codes, not {arguments.record}")

        # Leave out the codes that also collect the ramp beyond the range: the top code, the bottom code, and the one
        # above it, which an input beyond -VR gives when the first decision of its conversion is high
        low, high = spectrum.CODE_MIN + 2, spectrum.CODE_MAX - 1
        dnl, inl, hits = linearity(codes, low, high)
        table = out / "linearity.txt"
        with open(table, "w") as stream:
            stream.write("# code hits dnl_lsb inl_lsb\n")
            for offset, (count, step, level) in enumerate(zip(hits, dnl, inl)):
                stream.write(f"{low + offset} {count} {step:.4f} {level:.4f}\n")
    except (OSError, BenchError, spectrum.RecordError) as error:
        print(f"model-linearity: {error}", file=sys.stderr)
        return 1

    print(f"model-linearity: {seconds:.1f} s of CPU, codes {low} to {high}, {hits.mean():.2f} hits a code, "
          f"table in {table}")
    print(f"missing_codes = {int(np.sum(hits == 0))}")
    print(f"dnl_min_lsb = {dnl.min():.3f}")
    print(f"dnl_max_lsb = {dnl.max():.3f}")
    print(f"inl_max_lsb = {np.abs(inl).max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
