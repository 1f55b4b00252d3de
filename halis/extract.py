"""Static error of transistor-level conversions, read from a conversion deck's record."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import codes

CODE_BITS = [f"v(c{bit})" for bit in range(12, -1, -1)]
COLUMNS = ["time", "v(vinp_s)", "v(vinn_s)", "v(vrp_s)", "v(vrn_s)", "v(done)", *CODE_BITS]
LOGIC_HIGH = 0.5


class RecordError(Exception):
    """The record can't be read, or holds no finished conversion."""


def read_record(path):
    """The columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise RecordError(f"{path}: {len(lines)} lines, too short to hold a conversion")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise RecordError(f"{path}: columns {', '.join(missing)} are missing")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: unreadable line: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise RecordError(f"{path}: rows do not all have {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: holds values that are not finite")
    record = {name: table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(record["time"]) <= 0):
        raise RecordError(f"{path}: time does not rise throughout")
    return record


def conversions(record):
    """Each finished conversion as (start, end, code): DONE's rising edge ends it, and its falling edge must follow."""
    time, done = record["time"], record["v(done)"] > LOGIC_HIGH
    rises = np.flatnonzero(~done[:-1] & done[1:]) + 1
    falls = np.flatnonzero(done[:-1] & ~done[1:]) + 1
    found, start = [], time[0]
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            break
        middle = (rise + after[0]) // 2
        bits = [record[name][middle] > LOGIC_HIGH for name in CODE_BITS]
        value = int("".join("1" if bit else "0" for bit in bits), 2)
        code = value - 8192 if bits[0] else value
        found.append((start, time[rise], code))
        start = time[rise]
    return found


def applied(record, start, end):
    """Differential input and reference at their sources, as medians over a conversion's window.

    The median ignores an input that changes just inside the window's start, as the residue bench's does.
    """
    time = record["time"]
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise RecordError(f"the window {start:.3e} to {end:.3e} s holds fewer than two samples")
    vin = np.median(record["v(vinp_s)"][window] - record["v(vinn_s)"][window])
    vr = np.median(record["v(vrp_s)"][window] - record["v(vrn_s)"][window])
    return vin, vr


def errors(record, expected=None):
    """The finished conversions as (code, ideal code, error in LSB13)."""
    found = conversions(record)
    if not found:
        raise RecordError("no finished conversion: the transient ended before DONE rose and fell")
    if expected is not None and len(found) < expected:
        raise RecordError(f"{len(found)} finished conversions, {expected} expected: the transient was cut short")
    results = []
    for start, end, code in found:
        vin, vr = applied(record, start, end)
        target = codes.ideal(vin, vr)
        results.append((code, target, code - target))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of a conversion deck")
    parser.add_argument("--conversions", type=int, default=1, help="finished conversions the record must hold")
    parser.add_argument("--shift", action="store_true", help="also print the code shift of later conversions from the first")
    parser.add_argument("--last", action="store_true", help="judge the last conversion alone")
    args = parser.parse_args(argv)
    try:
        results = errors(read_record(args.record), args.conversions)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for index, (code, target, error) in enumerate(results, 1):
        print(f"conversion {index}: code {code}, ideal {target}, error {error:+d} LSB13", file=sys.stderr)
        print(f"code_{index} = {code}")
    judged = results[-1:] if args.last else results
    print(f"error_lsb = {max(abs(error) for _, _, error in judged)}")
    if args.shift:
        if len(results) < 2:
            print("error: a shift needs two conversions", file=sys.stderr)
            return 1
        print(f"shift_lsb = {max(abs(code - results[0][0]) for code, _, _ in results[1:])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
