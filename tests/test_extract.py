"""Error extractor on records with known answers."""

import numpy as np
import pytest

from halis import codes, extract

VR = 0.5
VCM = 0.9


def write_record(path, vin, conversion_codes, stop=None, swap=False):
    """A wrdata-style record: DONE pulses for 1 us after each 47 us conversion, code bits held from each pulse."""
    time = np.arange(0, 48e-6 * len(conversion_codes) + 2e-6, 50e-9)
    if stop is not None:
        time = time[time <= stop]
    done = np.zeros_like(time)
    bits = np.zeros((13, time.size))
    for index, code in enumerate(conversion_codes):
        rise = 47e-6 * (index + 1)
        done[(time >= rise) & (time < rise + 1e-6)] = 1.0
        word = code & 0x1FFF
        for bit in range(13):
            bits[12 - bit, time >= rise] = (word >> bit) & 1
    inp, inn = VCM + vin / 2, VCM - vin / 2
    if swap:
        inp, inn = inn, inp
    columns = [time, np.full_like(time, inp), np.full_like(time, inn), np.full_like(time, VCM + VR / 2),
               np.full_like(time, VCM - VR / 2), done, *bits]
    with open(path, "w") as handle:
        handle.write(" ".join(extract.COLUMNS) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_known_codes(tmp_path):
    vin = 0.3 * VR
    path = write_record(tmp_path / "known.txt", vin, [1229 + 5, 1229 - 3])
    results = extract.errors(extract.read_record(path), 2)
    assert [code for code, _, _ in results] == [1234, 1226]
    assert [target for _, target, _ in results] == [1229, 1229]
    assert [error for _, _, error in results] == [5, -3]


def test_negative_code_and_factor_of_two(tmp_path):
    vin = -0.2 * VR
    path = write_record(tmp_path / "negative.txt", vin, [-819 * 2])
    (code, target, error), = extract.errors(extract.read_record(path))
    assert (code, target) == (-1638, -819)
    assert error == -819


def test_swapped_inputs_flip_the_sign(tmp_path):
    vin = 0.8 * VR
    straight = write_record(tmp_path / "straight.txt", vin, [3277])
    swapped = write_record(tmp_path / "swapped.txt", vin, [3277], swap=True)
    assert extract.errors(extract.read_record(straight))[0][2] == 0
    code, target, error = extract.errors(extract.read_record(swapped))[0]
    assert target == -3277
    assert error == 3277 * 2


def test_truncated_transient_fails(tmp_path):
    path = write_record(tmp_path / "cut.txt", 0.3 * VR, [1229], stop=46e-6)
    with pytest.raises(extract.RecordError, match="no finished conversion"):
        extract.errors(extract.read_record(path))
    assert extract.main([str(path)]) == 1


def test_pulse_cut_by_the_end_fails(tmp_path):
    path = write_record(tmp_path / "cut_pulse.txt", 0.3 * VR, [1229], stop=47.5e-6)
    with pytest.raises(extract.RecordError):
        extract.errors(extract.read_record(path))


def test_fewer_conversions_than_expected_fails(tmp_path):
    path = write_record(tmp_path / "short.txt", 0.3 * VR, [1229, 1229])
    with pytest.raises(extract.RecordError, match="2 finished conversions, 3 expected"):
        extract.errors(extract.read_record(path), 3)


def test_missing_record_fails(tmp_path):
    assert extract.main([str(tmp_path / "absent.txt")]) == 1


def test_garbled_record_fails(tmp_path):
    path = write_record(tmp_path / "garbled.txt", 0.3 * VR, [1229])
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(extract.RecordError, match="unreadable"):
        extract.read_record(path)


def test_missing_column_fails(tmp_path):
    path = write_record(tmp_path / "column.txt", 0.3 * VR, [1229])
    text = path.read_text().replace("v(c3)", "v(cx)", 1)
    path.write_text(text)
    with pytest.raises(extract.RecordError, match="v\\(c3\\)"):
        extract.read_record(path)


def test_shift_is_the_largest_of_either_order(tmp_path, capsys):
    for name, sequence in (("up", [100, 104, 97]), ("down", [100, 97, 104])):
        path = write_record(tmp_path / f"{name}.txt", 100 * VR / 4096, sequence)
        assert extract.main([str(path), "--conversions", "3", "--shift"]) == 0
        out = capsys.readouterr().out
        assert "shift_lsb = 4" in out
        assert "error_lsb = 4" in out


def test_ideal_code_rounds_half_up():
    assert codes.ideal(0.5 * VR / 4096, VR) == 1
    assert codes.ideal(-0.5 * VR / 4096, VR) == 0
    assert codes.ideal(0.3 * VR, VR) == 1229


def test_last_judges_the_second_conversion_alone(tmp_path, capsys):
    path = write_record(tmp_path / "pair.txt", 0.3 * VR, [1229 + 40, 1229 + 2])
    assert extract.main([str(path), "--conversions", "2", "--last"]) == 0
    assert "error_lsb = 2" in capsys.readouterr().out
    assert extract.main([str(path), "--conversions", "2"]) == 0
    assert "error_lsb = 40" in capsys.readouterr().out
