"""Tester procedure: tuning code from the test-mode count."""

import math

from .oscillator_table import K_OSC, RATIO

GATE_S = 64e-6
TARGET_HZ = 2.0e6
UNITS = range(4, 9)
NOMINAL = (6, 6)
COUNT_MAX = 1023


class TesterError(ValueError):
    pass


def f0_from_count(count, code=NOMINAL, ratio=RATIO, gate_s=GATE_S):
    """Centre frequency at `code` from a count taken at that code.

    The oscillation runs below the AC centre frequency, because Gm3 and Gm4 compress
    at its amplitude, by the model's ratio at that code."""
    if count <= 0:
        raise TesterError("no count: the oscillator did not run")
    if count >= COUNT_MAX:
        raise TesterError("count saturated")
    if code not in ratio:
        raise TesterError(f"no oscillator ratio for unit counts {code}")
    if not 0.5 < ratio[code] < 1.5:
        raise TesterError(f"oscillator ratio {ratio[code]} at {code} is out of range")
    return count / gate_s / ratio[code]


def thermometer(units):
    """Pins tune[3:0] for a unit count of 4 to 8, as a string msb first."""
    if units not in UNITS:
        raise TesterError(f"unit count {units} is outside 4 to 8")
    ones = units - 4
    return "0" * (4 - ones) + "1" * ones


def choose_code(frequency_hz, target_hz=TARGET_HZ, code=NOMINAL):
    """Unit counts whose ideal ratio sqrt(n3 n4) brings frequency_hz closest to target.

    frequency_hz is the filter's centre frequency at the unit counts `code`. Among
    codes with the same ideal ratio the balanced one wins, so n3 and n4 differ by at
    most one."""
    if not frequency_hz > 0:
        raise TesterError("frequency must be positive")
    if code[0] not in UNITS or code[1] not in UNITS:
        raise TesterError(f"unit counts {code} are outside 4 to 8")
    reference = math.sqrt(code[0] * code[1])
    best = None
    for n3 in UNITS:
        for n4 in UNITS:
            predicted = frequency_hz * math.sqrt(n3 * n4) / reference
            key = (abs(predicted - target_hz), abs(n3 - n4), -n3)
            if best is None or key < best[0]:
                best = (key, n3, n4, predicted)
    return best[1], best[2], best[3]
