import importlib.util
import math
from pathlib import Path

import pytest

from orcbiquad import search_thresholds, tester

ROOT = Path(__file__).resolve().parent.parent


def test_search_code_is_the_tester_choice_at_nominal_code():
    for count in (1, 60, 100, 119, 121, 150, 300, 1022, 1023):
        frequency = count / tester.GATE_S / tester.RATIO[tester.NOMINAL]
        assert tester.search_code(count) == tester.choose_code(frequency)[:2]


def test_search_code_inside_the_window_matches_f0_from_count():
    low, high = tester.COUNT_WINDOW
    for count in range(low, high + 1):
        assert tester.search_code(count) == tester.choose_code(tester.f0_from_count(count))[:2]


def test_no_choice_for_count_zero():
    assert tester.search_code(0) is None


def test_parts_outside_the_window_get_the_end_codes():
    low, high = tester.COUNT_WINDOW
    assert tester.search_code(1) == (8, 8)
    assert tester.search_code(low - 1) == (8, 8)
    assert tester.search_code(high + 1) == (4, 4)
    assert tester.search_code(tester.COUNT_MAX) == (4, 4)


def test_nominal_part_keeps_nominal_code():
    count = round(2.0e6 * tester.GATE_S * tester.RATIO[tester.NOMINAL])
    assert tester.search_code(count) == tester.NOMINAL


def test_search_code_rejects_counts_outside_the_counter():
    for count in (-1, tester.COUNT_MAX + 1, 12.5, "120", None, True, math.nan):
        with pytest.raises(tester.TesterError):
            tester.search_code(count)


def test_search_code_with_another_table():
    assert tester.search_code(128, ratio={(6, 6): 1.0}) == (6, 6)
    with pytest.raises(tester.TesterError):
        tester.search_code(128, ratio={(5, 5): 1.0})


def test_codes_fall_as_the_count_rises():
    products = [math.prod(tester.search_code(count)) for count in range(1, tester.COUNT_MAX + 1)]
    assert products == sorted(products, reverse=True)


def test_ranges_cover_every_count_once():
    spans = search_thresholds.ranges()
    assert spans[0][0] == 1 and spans[-1][1] == tester.COUNT_MAX
    for before, after in zip(spans, spans[1:]):
        assert after[0] == before[1] + 1
        assert after[2:] != before[2:]
    for first, last, n3, n4 in spans:
        assert tester.search_code(first) == tester.search_code(last) == (n3, n4)


def test_include_is_current():
    text = (ROOT / "rtl" / "orcbiquad_search_thresholds.svh").read_text()
    assert text == search_thresholds.include_text()
    assert text.splitlines()[0] == search_thresholds.FIRST_LINE


def test_generator_runs_as_a_script():
    path = ROOT / "model" / "orcbiquad" / "search_thresholds.py"
    spec = importlib.util.spec_from_file_location("search_thresholds_script", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.include_text() == search_thresholds.include_text()
