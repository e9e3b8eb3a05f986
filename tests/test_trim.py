# Trim search tests

import math

import numpy as np
import pytest

from measure.trim import search, trim_ranges

STEP = 10e-9


def dac(offset, msb_weight=16.0):
    """Return the output against code for a 5-bit offset-binary DAC plus an offset.

    A short MSB (weight under 16 LSB) makes code 16 give less output than code 15.
    """
    weights = (1, 2, 4, 8, msb_weight)

    def output(code):
        assert 0 <= code <= 31
        total = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        return offset + STEP * (total - msb_weight)
    return output


def best_of_all(output):
    return min(range(32), key=lambda code: (abs(output(code)), abs(code - 16), code))


def counted(output):
    calls = []

    def measure(code):
        calls.append(code)
        return output(code)
    return measure, calls


def check(output):
    measure, calls = counted(output)
    code, measured = search(measure)
    assert len(calls) == len(set(calls)) == len(measured) <= 8
    assert measured == {code: output(code) for code in calls}
    return code


@pytest.mark.parametrize("offset, expected", [
    (0.0, 16), (0.3 * STEP, 16), (-0.3 * STEP, 16), (0.7 * STEP, 15), (-0.7 * STEP, 17),
    (3.2 * STEP, 13), (-5.6 * STEP, 22),
    (15.8 * STEP, 0), (40 * STEP, 0), (-14.8 * STEP, 31), (-40 * STEP, 31),
])
def test_monotonic_dac(offset, expected):
    assert check(dac(offset)) == expected == best_of_all(dac(offset))


@pytest.mark.parametrize("offset, expected", [
    (-0.3 * STEP, 15), (0.2 * STEP, 16), (0.4 * STEP, 14), (-0.1 * STEP, 16),
])
def test_short_msb_dac(offset, expected):
    output = dac(offset, msb_weight=14.5)
    assert output(16) < output(15)
    assert check(output) == expected == best_of_all(output)


@pytest.mark.parametrize("msb_weight", [16.0, 15.5, 15.0, 14.5, 17.0])
def test_offset_sweep_finds_best_code(msb_weight):
    for offset in np.linspace(-20, 20, 401) * STEP:
        output = dac(offset, msb_weight)
        assert check(output) == best_of_all(output), f"offset {offset:g}"


def test_tie_prefers_mid_scale():
    output = dac(0.5 * STEP)
    assert output(15) == pytest.approx(-output(16))
    assert check(output) == 16


def test_bad_measurement_raises():
    with pytest.raises(ValueError, match="code"):
        search(lambda code: math.nan)
    with pytest.raises(ValueError, match="bits"):
        search(dac(0.0), bits=0)


def test_trim_ranges():
    output = dac(30e-9)
    negative, positive = trim_ranges(output(0), output(16), output(31))
    assert negative == pytest.approx(16 * STEP)
    assert positive == pytest.approx(15 * STEP)
    with pytest.raises(ValueError):
        trim_ranges(0.0, math.inf, 1.0)
