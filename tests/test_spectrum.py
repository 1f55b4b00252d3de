"""Tests of the SNDR measurement."""

import math

import numpy as np
import pytest

from halis import spectrum

COUNT = 4096
CYCLES = 67
AMPLITUDE = 3000.0


def tone(cycles, amplitude, phase=0.3):
    index = np.arange(COUNT)
    return amplitude * np.sin(2 * math.pi * cycles * index / COUNT + phase)


def sndr_of(signal_amplitude, tone_amplitudes, sigma):
    """SNDR from the powers that went in."""
    noise = sum(a ** 2 / 2 for a in tone_amplitudes) + sigma ** 2
    return 10 * math.log10(signal_amplitude ** 2 / 2 / noise)


def write_record(path, codes, record=None, cycles=CYCLES):
    lines = [f"# record = {len(codes) if record is None else record}", f"# cycles = {cycles}"]
    lines += [str(int(code)) for code in codes]
    path.write_text("\n".join(lines) + "\n")


def test_harmonics_alone_give_their_sndr_exactly():
    codes = tone(CYCLES, AMPLITUDE) + tone(2 * CYCLES, 4.0) + tone(3 * CYCLES, 2.5) + tone(1001, 1.0)
    result = spectrum.measure(codes, CYCLES)
    expected = sndr_of(AMPLITUDE, [4.0, 2.5, 1.0], 0.0)
    print(f"harmonics: measured {result['sndr_db']:.4f} dB, expected {expected:.4f} dB")
    assert result["sndr_db"] == pytest.approx(expected, abs=1e-6)
    assert result["sfdr_db"] == pytest.approx(20 * math.log10(AMPLITUDE / 4.0), abs=1e-6)


@pytest.mark.parametrize("window", ["rectangular", "hann", "blackmanharris"])
def test_noise_and_distortion_give_their_sndr(window):
    generator = np.random.default_rng(11)
    sigma = 1.5
    codes = tone(CYCLES, AMPLITUDE) + tone(2 * CYCLES, 3.0) + generator.normal(0, sigma, COUNT)
    result = spectrum.measure(codes, CYCLES, window)
    expected = sndr_of(AMPLITUDE, [3.0], sigma)
    print(f"{window}: measured {result['sndr_db']:.3f} dB, expected {expected:.3f} dB")
    assert result["sndr_db"] == pytest.approx(expected, abs=0.15)


def test_quantised_sine_reaches_the_13_bit_limit():
    codes = np.round(tone(CYCLES, 4000.0))
    result = spectrum.measure(codes, CYCLES)
    expected = 20 * math.log10(4000.0 / math.sqrt(2) * math.sqrt(12))
    print(f"quantised: measured {result['sndr_db']:.3f} dB, expected {expected:.3f} dB")
    assert result["sndr_db"] == pytest.approx(expected, abs=0.3)


def test_half_amplitude_shows():
    generator = np.random.default_rng(5)
    noise = generator.normal(0, 1.5, COUNT) + tone(2 * CYCLES, 3.0)
    expected = sndr_of(AMPLITUDE, [3.0], 1.5)
    full = spectrum.measure(tone(CYCLES, AMPLITUDE) + noise, CYCLES)
    half = spectrum.measure(tone(CYCLES, AMPLITUDE / 2) + noise, CYCLES)
    print(f"full {full['sndr_db']:.3f} dB, half {half['sndr_db']:.3f} dB")
    assert full["sndr_db"] - half["sndr_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert abs(half["sndr_db"] - expected) > 5
    assert full["signal_dbfs"] - half["signal_dbfs"] == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_wrong_signal_bin_raises():
    codes = tone(CYCLES, AMPLITUDE) + np.random.default_rng(2).normal(0, 1.0, COUNT)
    with pytest.raises(spectrum.RecordError, match="not in the given signal bin"):
        spectrum.measure(codes, CYCLES + 1)
    with pytest.raises(spectrum.RecordError, match="outside"):
        spectrum.measure(codes, 0)


def test_record_file_round_trip(tmp_path, capsys):
    codes = np.round(tone(CYCLES, 4000.0) + np.random.default_rng(3).normal(0, 2.0, COUNT))
    path = tmp_path / "codes.txt"
    write_record(path, codes)
    assert spectrum.main([str(path)]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("sndr_db = ")[1])
    assert value == pytest.approx(spectrum.measure(codes, CYCLES)["sndr_db"], abs=1e-3)


@pytest.mark.parametrize("fault", ["garbled", "truncated", "out_of_range", "empty", "wrong_bin"])
def test_bad_record_fails(tmp_path, fault):
    codes = np.round(tone(CYCLES, 4000.0))
    path = tmp_path / "codes.txt"
    cycles = CYCLES
    if fault == "garbled":
        write_record(path, codes)
        text = path.read_text().splitlines()
        text[100] = "12x4"
        path.write_text("\n".join(text) + "\n")
    elif fault == "truncated":
        write_record(path, codes[:3000], record=COUNT)
    elif fault == "out_of_range":
        codes[10] = 5000
        write_record(path, codes)
    elif fault == "empty":
        path.write_text("# record = 0\n")
    else:
        cycles = CYCLES + 2
        write_record(path, codes, cycles=cycles)
    if fault != "wrong_bin":
        with pytest.raises(spectrum.RecordError):
            spectrum.measure(*spectrum.read_record(path)[:1], cycles)
    assert spectrum.main([str(path)]) != 0
