import importlib.util
import math
from pathlib import Path

import pytest

from orcbiquad import tester

DOC = Path(__file__).resolve().parent.parent / "doc"


def test_f0_from_count():
    assert tester.f0_from_count(128, ratio={(6, 6): 1.0}) == pytest.approx(2.0e6)
    assert tester.f0_from_count(120, ratio={(6, 6): 0.95}) == pytest.approx(120 / 64e-6 / 0.95)
    assert tester.f0_from_count(100, (5, 7), {(5, 7): 0.8, (6, 6): 0.9}) == pytest.approx(100 / 64e-6 / 0.8)


def test_f0_from_count_rejects_no_count_and_bad_ratio():
    for count in (0, 1023):
        with pytest.raises(tester.TesterError):
            tester.f0_from_count(count)
    with pytest.raises(tester.TesterError):
        tester.f0_from_count(128, (6, 6), {(6, 6): 3.0})
    with pytest.raises(tester.TesterError):
        tester.f0_from_count(128, (6, 9))


def test_count_window_from_trimmable_range():
    assert tester.count_window({(6, 6): 1.0}) == (82, 220)
    assert tester.count_window({(6, 6): 0.5}, 128e-6) == (82, 220)
    low, high = tester.COUNT_WINDOW
    scale = tester.RATIO[(6, 6)] * tester.GATE_S
    assert (low - 1) / scale < tester.TRIMMABLE_LOW_HZ <= low / scale
    assert high / scale <= tester.TRIMMABLE_HIGH_HZ < (high + 1) / scale
    with pytest.raises(tester.TesterError):
        tester.count_window({(5, 5): 0.9})


def test_count_inside_window_and_at_its_edges():
    low, high = tester.COUNT_WINDOW
    for count in (low, 128, high):
        assert tester.f0_from_count(count) == pytest.approx(count / 64e-6 / tester.RATIO[(6, 6)])
    assert tester.f0_from_count(float(low)) == tester.f0_from_count(low)


def test_count_outside_window_is_rejected():
    low, high = tester.COUNT_WINDOW
    for count in (low - 1, high + 1, 1, 40, 300, 1022):
        with pytest.raises(tester.TesterError):
            tester.f0_from_count(count)
    for count in (81, 221):
        with pytest.raises(tester.TesterError):
            tester.f0_from_count(count, ratio={(6, 6): 1.0})


def test_window_holds_at_nominal_code_only():
    assert tester.f0_from_count(230, (8, 8)) == pytest.approx(230 / 64e-6 / tester.RATIO[(8, 8)])


def test_garbled_count_is_rejected():
    for count in (128.5, "128", None, True, False, math.nan, math.inf, [128]):
        with pytest.raises(tester.TesterError):
            tester.f0_from_count(count)


def test_oscillator_table_is_whole_and_matches_k_osc():
    assert set(tester.RATIO) == {(a, b) for a in range(4, 9) for b in range(4, 9)}
    assert all(0.8 < value < 1.0 for value in tester.RATIO.values())
    assert tester.K_OSC == pytest.approx(1 / tester.RATIO[(6, 6)], rel=2e-5)
    assert tester.f0_from_count(119) == pytest.approx(tester.K_OSC * 119 / 64e-6, rel=2e-5)


def test_count_at_another_code():
    # a count at (8, 8) gives f0 there, and the same part's nominal f0 is 6/8 of it
    f0_88 = tester.f0_from_count(170, (8, 8))
    n3, n4, predicted = tester.choose_code(f0_88, code=(8, 8))
    assert predicted == pytest.approx(f0_88 * math.sqrt(n3 * n4) / 8)
    assert (n3, n4) == tester.choose_code(f0_88 * 6 / 8)[:2]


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


def test_tables_in_the_procedure_are_current():
    spec = importlib.util.spec_from_file_location("tester_tables", DOC / "tester_tables.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (DOC / "tester_window.rst").read_text() == generator.window_text()
    assert (DOC / "tester_ratio.rst").read_text() == generator.ratio_text()
