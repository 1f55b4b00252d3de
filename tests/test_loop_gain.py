"""Loop-gain arithmetic of the ota_ac deck on a loop of known gain."""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
GAIN, POLE, RN, CN = 1000, 1e3, 10e3, 10e-12


def deck_writer():
    spec = importlib.util.spec_from_file_location("ota_ac_deck", ROOT / "tools" / "ota_ac_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def exact(freq):
    """A 60 dB amplifier with its pole at 1 kHz, driving 10 pF through 10 kOhm, in unity feedback."""
    s = 2j * np.pi * freq
    return GAIN / (1 + s / (2 * np.pi * POLE)) / (1 + s * RN * CN)


def run_loop(tmp_path, writer, name="t"):
    """Run the deck's own injection and arithmetic lines on the known loop, and return its output."""
    # The loop is broken between the 10 kOhm and the 10 pF, where the two sides' impedances are alike
    # near the crossover, as at the OTA outputs.
    lines = ["* known loop",
             f"gp ap 0 op_{name} on_{name} 0.5m", "rap ap 0 1meg", f"cap ap 0 {1 / (2e6 * np.pi * POLE)}",
             f"gn an 0 on_{name} op_{name} 0.5m", "ran an 0 1meg", f"can an 0 {1 / (2e6 * np.pi * POLE)}",
             "ep dp 0 ap 0 1", f"rsp dp yp_{name} {RN}",
             "en dn 0 an 0 1", f"rsn dn yn_{name} {RN}",
             *writer.injection(name),
             f"cnp op_{name} 0 {CN}", f"cnn on_{name} 0 {CN}",
             ".control", "ac dec 25 1 1g", *writer.voltage_ratio(name), *writer.to_current(name),
             "ac dec 25 1 1g", *writer.loop_gain(name), *writer.margin(name),
             f"print pm_{name} f0_{name}", f"wrdata loop.txt t_{name}", ".endc", ".end"]
    (tmp_path / "loop.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def value(output, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*([-+.\deE]+)", output)
    assert found, f"no value of {name}"
    return float(found[-1])


@pytest.fixture
def writer():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    return deck_writer()


def test_known_loop(tmp_path, writer):
    output = run_loop(tmp_path, writer)
    data = np.loadtxt(tmp_path / "loop.txt")
    freq, gain = data[:, 0], data[:, 1] + 1j * data[:, 2]
    assert np.max(np.abs(gain / exact(freq) - 1)) < 1e-3

    # margin of the exact loop at its crossover
    grid = np.logspace(5, 7, 200001)
    crossover = grid[np.argmin(np.abs(np.abs(exact(grid)) - 1))]
    margin = 180 + np.degrees(np.angle(exact(crossover)))
    assert margin == pytest.approx(61.2, abs=0.1)
    assert value(output, "pm_t") == pytest.approx(margin, abs=0.3)
    assert value(output, "f0_t") == pytest.approx(crossover, rel=0.01)


def test_swapped_current_ratio_is_caught(tmp_path, writer):
    """The current ratio with its sign swapped reads the same loop far too high."""
    writer.loop_gain = lambda n, original=writer.loop_gain: [
        line.replace("= -iy_", "= iy_") for line in original(n)]
    output = run_loop(tmp_path, writer)
    assert value(output, "pm_t") > 90


def test_broken_deck_fails(tmp_path, writer):
    writer.injection = lambda n: []
    with pytest.raises(AssertionError):
        value(run_loop(tmp_path, writer), "pm_t")
