"""Spectrum and SNDR of a coherent sine record."""

import argparse
import math
import sys

import numpy as np
from scipy import signal as scipy_signal

CODE_MIN, CODE_MAX = -4096, 4095

# Bins on each side of a tone that hold its power, per window
WINDOW_SPAN = {"rectangular": 0, "hann": 1, "blackmanharris": 3}


class RecordError(ValueError):
    """A code record that can't give a spectrum."""


def read_record(path):
    """Codes of a record file, with the header fields `# record = N` and `# cycles = M` when present."""
    header, codes = {}, []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                name, equals, value = text[1:].partition("=")
                if equals:
                    try:
                        header[name.strip()] = int(value)
                    except ValueError:
                        raise RecordError(f"{path}:{number}: header value '{value.strip()}' is not an integer")
                continue
            try:
                code = int(text)
            except ValueError:
                raise RecordError(f"{path}:{number}: '{text}' is not an integer code")
            if not CODE_MIN <= code <= CODE_MAX:
                raise RecordError(f"{path}:{number}: code {code} is outside {CODE_MIN} to {CODE_MAX}")
            codes.append(code)
    if "record" in header and header["record"] != len(codes):
        raise RecordError(f"{path}: {len(codes)} codes, but the header gives a record of {header['record']}")
    return np.array(codes, dtype=float), header


def power_spectrum(codes, window="rectangular"):
    """One-sided power of each bin, DC first, scaled so that a tone's bins add up to its mean square."""
    if window not in WINDOW_SPAN:
        raise RecordError(f"unknown window '{window}', choose from {', '.join(WINDOW_SPAN)}")
    count = len(codes)
    if count < 64:
        raise RecordError(f"record of {count} codes is too short for a spectrum")
    taper = np.ones(count) if window == "rectangular" else scipy_signal.get_window(window, count, fftbins=True)
    spectrum = np.fft.rfft((codes - np.mean(codes)) * taper)
    power = np.abs(spectrum) ** 2 / np.sum(taper) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    # Bring a windowed tone's bins back to its mean square
    return power * np.sum(taper) ** 2 / (count * np.sum(taper ** 2))


def measure(codes, signal_bin=None, window="rectangular"):
    """SNDR, SFDR and signal level of a coherent sine record, DC excluded.

    With signal_bin given, the bin must hold the largest tone, so a wrong bin raises instead of giving a low SNDR.
    """
    codes = np.asarray(codes, dtype=float)
    if not np.all(np.isfinite(codes)):
        raise RecordError("record holds a value that is not a number")
    power = power_spectrum(codes, window)
    span = WINDOW_SPAN[window]
    last = len(power) - 1

    # Signal bin, away from DC and from the windowed DC leakage
    search = power.copy()
    search[: span + 1] = 0
    peak = int(np.argmax(search))
    if signal_bin is None:
        signal_bin = peak
    elif not span < signal_bin <= last:
        raise RecordError(f"signal bin {signal_bin} is outside {span + 1} to {last}")
    elif signal_bin != peak:
        raise RecordError(f"the largest tone is in bin {peak}, not in the given signal bin {signal_bin}")

    low, high = max(span + 1, signal_bin - span), min(last, signal_bin + span)
    signal_power = power[low : high + 1].sum()
    rest = power.copy()
    rest[: span + 1] = 0
    rest[low : high + 1] = 0
    noise_power = rest.sum()
    if signal_power <= 0:
        raise RecordError("record holds no signal")
    if noise_power <= 0:
        raise RecordError("record holds no noise, so its SNDR is unbounded")

    # Largest spur, with its window's span
    spur = 0.0
    for index in range(span + 1, last + 1):
        if low <= index <= high:
            continue
        lo, hi = max(span + 1, index - span), min(last, index + span)
        spur = max(spur, rest[lo : hi + 1].sum())

    sndr = 10 * math.log10(signal_power / noise_power)
    full_scale = (CODE_MAX - CODE_MIN + 1) / 2
    return {
        "sndr_db": sndr,
        "enob": (sndr - 1.76) / 6.02,
        "sfdr_db": 10 * math.log10(signal_power / spur) if spur > 0 else math.inf,
        "signal_dbfs": 10 * math.log10(signal_power / (full_scale ** 2 / 2)),
        "signal_bin": signal_bin,
        "record": len(codes),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of a coherent sine record of HALIS codes")
    parser.add_argument("record", help="code file, one code a line, '#' header lines")
    parser.add_argument("--bin", type=int, help="signal bin (default: the header's cycles, else the largest tone)")
    parser.add_argument("--window", default="rectangular", choices=sorted(WINDOW_SPAN))
    parser.add_argument("--name", default="sndr_db", help="name under which the SNDR is printed")
    arguments = parser.parse_args(argv)
    try:
        codes, header = read_record(arguments.record)
        signal_bin = arguments.bin if arguments.bin is not None else header.get("cycles")
        result = measure(codes, signal_bin, arguments.window)
    except (OSError, RecordError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"spectrum: {result['record']} codes, signal in bin {result['signal_bin']} at "
          f"{result['signal_dbfs']:.2f} dBFS, SFDR {result['sfdr_db']:.1f} dB, ENOB {result['enob']:.2f}")
    print(f"{arguments.name} = {result['sndr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
