"""Model against transistors at one input, with the model's parameters from this run's own block runs"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import blocks, extract

ROOT = blocks.ROOT
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)


def inline(path):
    """A deck with the project's own includes expanded in place; run_deck resolves $ROOT"""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match and not match.group(1).startswith("/"):
            lines.extend(inline(path.parent / match.group(1)).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def transistor_code(out, header, netlist, vin_vr):
    """One transistor conversion of the convert deck at vin_vr"""
    deck = inline(ROOT / "benches" / "convert.sp")
    deck = re.sub(r"^\.param vin_vr=.*$", f".param vin_vr={vin_vr}", deck, flags=re.M)
    blocks.run_deck(None, "conversion", out, header, netlist, deck)
    record = extract.read_record(out / "conversion.txt")
    found = extract.conversions(record)
    if len(found) != 1:
        raise blocks.BlockError(f"conversion: {len(found)} finished conversions, one expected")
    return found[0][2]


def model_code(out, params, vin_vr):
    """One model conversion at vin_vr, run by the model bench's own runner"""
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), str(params),
                             "--out", str(out / "model"), "--dc", str(vin_vr)],
                            capture_output=True, text=True)
    (out / "model.log").write_text(result.stdout + result.stderr)
    match = re.search(r"^code\s*=\s*(-?\d+)\s*$", result.stdout, re.M)
    if result.returncode != 0 or not match:
        raise blocks.BlockError(f"model: no code at {vin_vr} VR, see model.log in the run folder")
    return int(match.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="model against transistors at one input")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vin-vr", type=float, default=os.environ.get("SIGNOFF_VIN_VR"))
    args = parser.parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (args.out and header and netlist and args.vin_vr is not None):
        sys.exit("agree: SIGNOFF_HEADER, SIGNOFF_NETLIST, an output folder and an input are needed")
    out = Path(args.out)

    try:
        # Take the model's parameters from this run's block runs
        params = blocks.measure(out, header, netlist, float(os.environ.get("SIGNOFF_TEMP", "27")))
        fast, _ = blocks.write_params(params, out, os.environ.get("SIGNOFF_CORNER", "?"),
                                      os.environ.get("SIGNOFF_SEED"))

        # Convert the same input on transistors and in the model
        print(f"agree: transistor conversion at {args.vin_vr} VR", flush=True)
        code_transistors = transistor_code(out, header, netlist, args.vin_vr)
        print(f"agree: model conversion at {args.vin_vr} VR", flush=True)
        code_model = model_code(out, fast, args.vin_vr)
    except (blocks.BlockError, extract.RecordError) as error:
        sys.exit(f"agree: {error}")

    print(f"code_transistors = {code_transistors}")
    print(f"code_model = {code_model}")
    print(f"code_diff_lsb = {abs(code_transistors - code_model)}")


if __name__ == "__main__":
    main()
