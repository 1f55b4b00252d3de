"""Datasheet curves, from a sign-off run's values and the benches' own records"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from halis import spectrum  # noqa: E402

CORNERS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURE_SIZE = (6.0, 3.6)


class InputError(RuntimeError):
    pass


def read_values(path):
    """Rows of a sign-off values.csv as (row, corner, conditions, value)"""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    rows = []
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            words = entry["where"].split()
            conditions = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if "sample" in words:
                conditions["sample"] = words[words.index("sample") + 1]
            rows.append((entry["row"], words[0], conditions, float(entry["value"])))
    if not rows:
        raise InputError(f"{path}: no rows")
    return rows


def read_columns(path):
    """An ngspice wrdata record written with wr_singlescale and wr_vecnames"""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    table = np.loadtxt(lines[1:], ndmin=2)
    if table.shape[1] != len(names) or len(table) < 2:
        raise InputError(f"{path}: unreadable record")
    return {name: table[:, k] for k, name in enumerate(names)}


def save(figure, out, name):
    figure.tight_layout()
    path = Path(out) / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"datasheet plots: wrote {path}", flush=True)


def static_error(values, out, run_name):
    """Static error against input, each corner and mode"""
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    series = [("static_error", "1 MHz", "o", 0.0), ("static_error_slow", "125 kHz", "s", 0.015)]
    for row, mode, marker, shift in series:
        for corner, colour in CORNERS.items():
            points = [(float(c["vin_vr"]), v) for r, k, c, v in values
                      if r == row and k == corner and "sample" not in c]
            if points:
                x, y = zip(*sorted(points))
                axes.plot(np.array(x) + shift, y, marker, color=colour, fillstyle="none" if shift else "full",
                          label=f"{corner}, {mode}")
    extra = [(float(c["vin_vr"]), v) for r, k, c, v in values if r in ("residue_error", "static_error_fullscale")]
    if extra:
        x, y = zip(*extra)
        axes.plot(x, y, "^", color="tab:gray", label="tt, residue and full-scale inputs")
    axes.axhline(16, color="black", linewidth=0.8, linestyle="--")
    axes.text(-0.95, 15.2, "limit 16 LSB13", fontsize=8)
    axes.set_xlabel("input (Vin/VR)")
    axes.set_ylabel("|error| (LSB13)")
    axes.set_ylim(-0.5, 17)
    axes.set_xlim(-1, 1)
    axes.set_title(f"Static error, schematic with OTA and CMFB extracted ({run_name})", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    save(figure, out, "datasheet_static_error.png")


def ota_bode(run, out, run_name):
    """Open-loop response of the OTA at both bias currents, 1 pF on each output"""
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    for name, label, colour in [("ota_bode.txt", "1 MHz bias", "tab:blue"),
                                ("ota_bode_slow.txt", "125 kHz bias", "tab:orange")]:
        record = read_columns(Path(run) / name)
        frequency = record["frequency"]
        gain_axes.semilogx(frequency, record["gain"], color=colour, label=label)
        phase_axes.semilogx(frequency, record["phase_deg"], color=colour, label=label)
    gain_axes.axhline(0, color="black", linewidth=0.6)
    gain_axes.set_ylabel("gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.legend(fontsize=8)
    gain_axes.set_title(f"OTA open loop, extracted, 1 pF on each output, tt ({run_name})", fontsize=9)
    save(figure, out, "datasheet_ota_bode.png")


def tail_current(values, out, run_name):
    """OTA tail current against the clock rate"""
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, colour in CORNERS.items():
        points = []
        for row, where, conditions, value in values:
            if row == "tail_current" and where == corner:
                period = conditions["per"]
                scale = {"u": 1e-6, "n": 1e-9}[period[-1]] if period[-1] in "un" else 1.0
                points.append((1e-3 / (float(period.rstrip("un")) * scale), value))
        if points:
            x, y = zip(*sorted(points))
            axes.loglog(x, y, "o-", color=colour, label=corner)
    axes.set_xlabel("clock rate (kHz)")
    axes.set_ylabel("OTA tail current (nA)")
    axes.set_title(f"Bias tracking, schematic with OTA and CMFB extracted ({run_name})", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "datasheet_tail_current.png")


def model_spectrum(run, out, run_name):
    """Output spectrum of the model's 1 MHz sine record"""
    codes, header = spectrum.read_record(Path(run) / "codes_mode0.txt")
    result = spectrum.measure(codes, header.get("cycles"))
    power = spectrum.power_spectrum(codes)
    full_scale = (spectrum.CODE_MAX - spectrum.CODE_MIN + 1) / 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / (full_scale ** 2 / 2))
    bins = np.arange(len(power)) / len(codes)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(bins[1:], level[1:], linewidth=0.6)
    axes.set_xlabel("frequency (conversion rate)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"Model output, {len(codes)} conversions at 1 MHz, tt, SNDR {result['sndr_db']:.1f} dB "
                   f"({run_name})", fontsize=9)
    save(figure, out, "datasheet_model_spectrum.png")


def model_linearity(path, out, run_name):
    """DNL and INL of the model from a code-density run"""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such table")
    table = np.loadtxt(path, comments="#", ndmin=2)
    if table.shape[1] != 4 or len(table) < 100:
        raise InputError(f"{path}: unreadable table")
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    dnl_axes.plot(table[:, 0], table[:, 2], linewidth=0.4)
    inl_axes.plot(table[:, 0], table[:, 3], linewidth=0.6)
    dnl_axes.set_ylabel("DNL (LSB13)")
    inl_axes.set_ylabel("INL (LSB13)")
    inl_axes.set_xlabel("code")
    dnl_axes.set_title(f"Model code density at 1 MHz, tt ({run_name})", fontsize=9)
    save(figure, out, "datasheet_model_linearity.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("--values", required=True, help="values.csv of the converter's sign-off run")
    parser.add_argument("--run-name", required=True, help="how the datasheet names that run")
    parser.add_argument("--model-run", required=True, help="run folder of the model bench at tt")
    parser.add_argument("--model-run-name", help="how the datasheet names the model bench's run (default: --run-name)")
    parser.add_argument("--tail", required=True, help="values.csv of the tail-current sweep")
    parser.add_argument("--linearity", required=True, help="code-density table of the model")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
        static_error(values, args.out, args.run_name)
        model_run_name = args.model_run_name or args.run_name
        ota_bode(args.model_run, args.out, model_run_name)
        tail_current(read_values(args.tail), args.out, "make tail-sweep")
        model_spectrum(args.model_run, args.out, model_run_name)
        model_linearity(args.linearity, args.out, "make model-linearity")
    except (InputError, KeyError, ValueError, spectrum.RecordError) as error:
        sys.exit(f"datasheet plots: {error}")


if __name__ == "__main__":
    main()
