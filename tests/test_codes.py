"""Code assembly on residues with known answers."""

import pytest

from halis import codes

VR = 0.5


@pytest.mark.parametrize("counter, sar_code, expected", [
    (9, 128, 1152),      # residue 0
    (9, 51, 1229),       # residue -0.6 VR: the four specified inputs
    (-23, 51, -2867),
    (1, 255, 1),         # residue near +VR
    (1, 0, 256),         # residue at -VR
    (33, 0, 4095),       # saturates high
    (-33, 255, -4096),   # saturates low
])
def test_assemble(counter, sar_code, expected):
    assert codes.assemble(counter, sar_code) == expected


@pytest.mark.parametrize("counter, sar_code", [(8, 128), (35, 128), (9, 256), (9, -1)])
def test_assemble_rejects_impossible_inputs(counter, sar_code):
    with pytest.raises(ValueError):
        codes.assemble(counter, sar_code)


@pytest.mark.parametrize("residue_vr, expected", [(-1.0, 0), (-0.5, 64), (0.0, 128), (0.5, 192), (0.999, 255),
                                                  (1.2, 255), (-1.3, 0), (-0.6, 51), (0.3 / 128, 128)])
def test_sar_truncates(residue_vr, expected):
    assert codes.sar_result(residue_vr * VR, VR) == expected


@pytest.mark.parametrize("vin_vr", [-0.7, -0.2, 0.3, 0.8, -0.999, 0.999, 0.0, 1 / 4096, -1 / 4096])
def test_ideal_conversion_within_one_lsb(vin_vr):
    code, counter, residue = codes.convert(vin_vr * VR, VR)
    assert counter % 2 == 1
    assert abs(residue) <= VR
    assert 0 <= code - codes.ideal(vin_vr * VR, VR) <= 1


def test_specified_inputs_share_one_residue():
    residues = {round(codes.convert(x * VR, VR)[2] / VR, 6) for x in (-0.7, -0.2, 0.3, 0.8)}
    assert residues == {-0.6}
