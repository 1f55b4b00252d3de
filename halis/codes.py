"""Code assembly of the two-step conversion."""

import math

FULL_SCALE = 4096
SAR_OFFSET = 128
CODE_MIN, CODE_MAX = -4096, 4095


def assemble(counter, sar_code):
    """Output code N = 128 S - R, saturated, with R = B - 128 from the SAR's offset-binary result B."""
    if counter % 2 == 0 or abs(counter) > 33:
        raise ValueError(f"counter {counter} is not an odd count of 33 decisions")
    if not 0 <= sar_code <= 255:
        raise ValueError(f"SAR code {sar_code} is outside 0 to 255")
    code = 128 * counter - (sar_code - SAR_OFFSET)
    return min(CODE_MAX, max(CODE_MIN, code))


def ideal(vin, vr):
    """The code that the specification expects: round(4096 Vin/VR)."""
    if vr <= 0:
        raise ValueError(f"reference {vr} V is not positive")
    return int(math.floor(FULL_SCALE * vin / vr + 0.5))


def sar_result(residue, vr):
    """The SAR's offset-binary result for a residue: R = floor(128 Vo/VR), clipped to the array."""
    return min(255, max(0, math.floor(SAR_OFFSET * residue / vr) + SAR_OFFSET))


def convert(vin, vr):
    """Ideal two-step conversion: 33 decisions with charge inversion and halving, then the SAR."""
    level, counter = 0.0, 0
    for step in range(33):
        if step == 16:
            level = -level
        decision = 1 if level > 0 else -1
        sign = 1 if step < 16 else -1
        if step == 32:
            level -= decision * vr
            counter -= decision
            continue
        level += sign * vin - decision * vr
        counter += sign * decision
    return assemble(counter, sar_result(level, vr)), counter, level
