"""Tester procedure: tuning code from the test-mode count."""

import math

GATE_S = 64e-6
TARGET_HZ = 2.0e6
UNITS = range(4, 9)


class TesterError(ValueError):
    pass


def scaled_frequency(count, k_osc, gate_s=GATE_S):
    """Count over the gate, corrected for the oscillator's compression."""
    if count <= 0:
        raise TesterError("no count: the oscillator did not run")
    if count >= 1023:
        raise TesterError("count saturated")
    if not 0.5 < k_osc < 2.0:
        raise TesterError(f"k_osc {k_osc} is out of range")
    return k_osc * count / gate_s


def thermometer(units):
    """Pins tune[3:0] for a unit count of 4 to 8, as a string msb first."""
    if units not in UNITS:
        raise TesterError(f"unit count {units} is outside 4 to 8")
    ones = units - 4
    return "0" * (4 - ones) + "1" * ones


def choose_code(frequency_hz, target_hz=TARGET_HZ, nominal=(6, 6)):
    """Unit counts whose ideal ratio sqrt(n3 n4)/6 brings frequency_hz closest to target.

    frequency_hz is the filter's frequency at the nominal counts. Among codes with the
    same ideal ratio the balanced one wins, so n3 and n4 differ by at most one."""
    if not frequency_hz > 0:
        raise TesterError("frequency must be positive")
    reference = math.sqrt(nominal[0] * nominal[1])
    best = None
    for n3 in UNITS:
        for n4 in UNITS:
            predicted = frequency_hz * math.sqrt(n3 * n4) / reference
            key = (abs(predicted - target_hz), abs(n3 - n4), -n3)
            if best is None or key < best[0]:
                best = (key, n3, n4, predicted)
    return best[1], best[2], best[3]
