# Offset trim search

import math


def search(measure, bits=5):
    """Find the trim code with the least |output|, measuring each code at most once.

    measure(code) returns the signed output current. The DAC is offset-binary, so
    mid-scale is zero trim and the output rises with the code.
    """
    if not isinstance(bits, int) or not 1 <= bits <= 16:
        raise ValueError(f"bits must be an integer from 1 to 16, not {bits!r}")
    top, middle = (1 << bits) - 1, 1 << (bits - 1)
    measured = {}

    def output(code):
        if code not in measured:
            value = float(measure(code))
            if not math.isfinite(value):
                raise ValueError(f"measurement at code {code} is {value}")
            measured[code] = value
        return measured[code]

    # Approximate the zero crossing, MSB first
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if output(trial) <= 0:
            code = trial

    # Check both neighbours because a major carry can be non-monotonic
    for step in (-1, 0, 1):
        output(min(max(code + step, 0), top))

    # Keep the least |output| seen, which can also be an earlier trial
    best = min(measured, key=lambda candidate: (abs(measured[candidate]), abs(candidate - middle),
                                                 candidate))
    return best, measured


def trim_ranges(output_low, output_middle, output_high):
    """Return the negative and positive trim ranges from the outputs at codes 0, 16 and 31.

    Both are positive for a DAC whose output rises with the code.
    """
    values = (output_low, output_middle, output_high)
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"trim end points must be finite, not {values}")
    return output_middle - output_low, output_high - output_middle
