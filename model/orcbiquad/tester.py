"""Tester procedure: tuning code from the test-mode count."""

import math
import numbers

from .oscillator_table import K_OSC, RATIO

GATE_S = 64e-6
TARGET_HZ = 2.0e6
UNITS = range(4, 9)
NOMINAL = (6, 6)
COUNT_MAX = 1023

# untrimmed f0 at nominal code from which the codes reach 1.7 to 2.3 MHz (f0_coverage)
TRIMMABLE_LOW_HZ = 1.275e6
TRIMMABLE_HIGH_HZ = 3.45e6


class TesterError(ValueError):
    pass


def count_window(ratio=RATIO, gate_s=GATE_S):
    """Lowest and highest nominal-code count of a trimmable part, rounded inward."""
    if NOMINAL not in ratio:
        raise TesterError(f"no oscillator ratio for unit counts {NOMINAL}")
    scale = ratio[NOMINAL] * gate_s
    return math.ceil(TRIMMABLE_LOW_HZ * scale), math.floor(TRIMMABLE_HIGH_HZ * scale)


COUNT_WINDOW = count_window()


def whole_count(count):
    """The count as an int; a whole float passes, since logs print counts as floats."""
    if isinstance(count, bool):
        raise TesterError(f"count {count!r} is not a number")
    if isinstance(count, numbers.Integral):
        return int(count)
    if isinstance(count, numbers.Real) and math.isfinite(count) and float(count).is_integer():
        return int(count)
    raise TesterError(f"count {count!r} is not a whole number")


def f0_from_count(count, code=NOMINAL, ratio=RATIO, gate_s=GATE_S):
    """Centre frequency at `code` from a count taken at that code.

    The oscillation runs below the AC centre frequency, because Gm3 and Gm4 compress
    at its amplitude, by the model's ratio at that code. At the nominal code a count
    outside the window belongs to a part that no code can tune."""
    count = whole_count(count)
    if count <= 0:
        raise TesterError("no count: the oscillator did not run")
    if count >= COUNT_MAX:
        raise TesterError("count saturated")
    if code not in ratio:
        raise TesterError(f"no oscillator ratio for unit counts {code}")
    if not 0.5 < ratio[code] < 1.5:
        raise TesterError(f"oscillator ratio {ratio[code]} at {code} is out of range")
    if code == NOMINAL:
        low, high = count_window(ratio, gate_s)
        if not low <= count <= high:
            raise TesterError(f"count {count} is outside the window {low} to {high}: "
                              "the part cannot be tuned")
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


def search_code(count, ratio=RATIO, gate_s=GATE_S):
    """Unit counts that the on-chip search applies after a count at the nominal code.

    The search has no window: a part outside the trimmable range gets the end code,
    and a saturated count the fewest units. A count of 0 chooses nothing, and the
    logic treats it as a failed run."""
    count = whole_count(count)
    if not 0 <= count <= COUNT_MAX:
        raise TesterError(f"count {count} is outside 0 to {COUNT_MAX}")
    if count == 0:
        return None
    if NOMINAL not in ratio:
        raise TesterError(f"no oscillator ratio for unit counts {NOMINAL}")
    n3, n4, _ = choose_code(count / gate_s / ratio[NOMINAL])
    return n3, n4
