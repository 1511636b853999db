import math

import pytest

from orcbiquad import tester


def test_scaled_frequency():
    assert tester.scaled_frequency(128, 1.0) == pytest.approx(2.0e6)
    assert tester.scaled_frequency(120, 1.05) == pytest.approx(1.05 * 120 / 64e-6)


def test_scaled_frequency_rejects_no_count():
    for count in (0, 1023):
        with pytest.raises(tester.TesterError):
            tester.scaled_frequency(count, 1.0)
    with pytest.raises(tester.TesterError):
        tester.scaled_frequency(128, 3.0)


def test_nominal_part_keeps_nominal_code():
    assert tester.choose_code(2.0e6)[:2] == (6, 6)


def test_slow_part_gets_more_units_and_fast_part_fewer():
    n3, n4, predicted = tester.choose_code(2.0e6 / 1.2)
    assert n3 * n4 > 36
    assert predicted == pytest.approx(2.0e6, rel=0.06)
    n3, n4, predicted = tester.choose_code(2.0e6 * 1.2)
    assert n3 * n4 < 36
    assert predicted == pytest.approx(2.0e6, rel=0.06)


def test_extremes_go_to_the_ends():
    assert tester.choose_code(2.0e6 * 0.6)[:2] == (8, 8)
    assert tester.choose_code(2.0e6 * 1.6)[:2] == (4, 4)


def test_choice_is_closest():
    frequency = 1.71e6
    n3, n4, predicted = tester.choose_code(frequency)
    for a in range(4, 9):
        for b in range(4, 9):
            assert abs(predicted - 2e6) <= abs(frequency * math.sqrt(a * b) / 6 - 2e6) + 1e-6
    assert abs(n3 - n4) <= 1


def test_thermometer_pins():
    assert tester.thermometer(4) == "0000"
    assert tester.thermometer(6) == "0011"
    assert tester.thermometer(8) == "1111"
    with pytest.raises(tester.TesterError):
        tester.thermometer(9)
