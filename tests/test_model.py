"""Tests of the real-number model with the controller, by DC sweeps in Icarus."""

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from halis import codes

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = ["rtl/halis_ctrl.sv", "rtl/halis_clock_gate.sv", "rtl/halis_model.sv", "benches/model_tb.sv"]
VR = 0.5

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    # A missing simulator fails the tests instead of skipping them
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not on the PATH"
    path = tmp_path_factory.mktemp("model") / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(path), *SOURCES], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


def sweep(binary, folder, params, inputs, mode=0):
    """Codes of the model for DC inputs, one conversion each."""
    inputs_path = folder / "inputs.txt"
    inputs_path.write_text("".join(f"{value:.9f}\n" for value in inputs))
    codes_path = folder / "codes.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+codes={codes_path}", f"+inputs={inputs_path}",
                             f"+mode={mode}", f"+vr={VR}", f"+model_params={params}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in codes_path.read_text().splitlines() if not line.startswith("#")]
    applied = np.array([float(row[0]) for row in rows])
    assert np.allclose(applied, inputs, atol=1e-9)
    return np.array([int(row[1]) for row in rows])


def sweep_inputs():
    generator = np.random.default_rng(4)
    grid = np.linspace(-1.05, 1.05, 85)
    edges = [-1.0, -0.9999, -0.999, -0.5, -1 / 4096, 0.0, 1 / 8192, 0.5, 0.999, 0.9999, 1.0]
    return np.concatenate([grid, edges, generator.uniform(-1.0, 1.0, 60)]) * VR


@pytest.mark.parametrize("mode", [0, 1])
def test_ideal_model_gives_the_architecture_code(binary, tmp_path, mode):
    inputs = sweep_inputs()
    if mode:
        inputs = inputs[::4]
    found = sweep(binary, tmp_path, CASES / "model_params_ideal.txt", inputs, mode)
    expected = np.array([codes.convert(value, VR)[0] for value in inputs])
    rounded = np.clip([codes.ideal(value, VR) for value in inputs], codes.CODE_MIN, codes.CODE_MAX)
    error = found - rounded
    print(f"mode {mode}: {len(inputs)} inputs, code minus round(4096 Vin/VR) from {error.min()} to {error.max()}")
    # Inputs on a code boundary leave a residue on a SAR level, which either side of rounding may take
    level = 4096 * inputs / VR
    clear = np.abs(level - np.round(level)) > 1e-6
    assert np.array_equal(found[clear], expected[clear])
    assert np.all((error >= 0) & (error <= 1))
    assert np.all(found[inputs >= VR] == codes.CODE_MAX)
    assert np.all(found[inputs < -VR] == codes.CODE_MIN)


def test_typical_model_static_error(binary, tmp_path):
    inputs = np.array([-0.95, -0.7, -0.3, 0.0, 0.3, 0.7, 0.95]) * VR
    found = sweep(binary, tmp_path, CASES / "model_params_tt.txt", inputs)
    error = found - np.array([codes.ideal(value, VR) for value in inputs])
    print(f"tt case: static errors {error.tolist()} LSB13")
    assert np.all(np.abs(error) <= 4)


@pytest.mark.parametrize("fault", ["missing", "unknown", "garbled"])
def test_bad_parameter_file_fails(binary, tmp_path, fault):
    lines = (CASES / "model_params_tt.txt").read_text().splitlines()
    if fault == "missing":
        lines = [line for line in lines if not line.startswith("csum")]
    elif fault == "unknown":
        lines.append("ota_gian = 1e4")
    else:
        lines = [line.replace("= 15000", "= 15k00") for line in lines]
    params = tmp_path / "params.txt"
    params.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+codes={tmp_path / 'codes.txt'}",
                             f"+model_params={params}", "+record=16"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    print([line for line in result.stdout.splitlines() if "halis_model:" in line][-1])
    assert result.returncode != 0
