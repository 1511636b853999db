import math

import numpy as np
import pytest

from orcbiquad import measure


def ideal_table(scale=1.0):
    return {(n3, n4): scale * 2.0e6 * math.sqrt(n3 * n4) / 6
            for n3 in range(4, 9) for n4 in range(4, 9)}


def test_figures_from_log():
    text = "f0_hz               =  2.185098e+06\nq = 3.01467\npk = 1 at= 2e6\nnoise here\nbad = x1\n"
    figures = measure.read_figures(text)
    assert figures == {"f0_hz": 2.185098e6, "q": 3.01467, "pk": 1.0}


def test_tune_ideal_span_and_step():
    figures = measure.tune_figures(ideal_table())
    assert figures["span_low_ratio"] == pytest.approx(4 / 6)
    assert figures["span_high_ratio"] == pytest.approx(8 / 6)
    assert figures["step_max_pct"] == pytest.approx(100 * (math.sqrt(20 / 16) - 1))


def test_tune_step_found_in_either_order():
    table = ideal_table()
    table[(8, 8)] = table[(8, 7)] * 1.20
    assert measure.tune_figures(table)["step_max_pct"] == pytest.approx(20.0)
    table = ideal_table()
    table[(4, 4)] = table[(4, 5)] / 1.20
    assert measure.tune_figures(table)["step_max_pct"] == pytest.approx(20.0)


def test_tune_missing_or_bad_code_fails():
    table = ideal_table()
    del table[(5, 7)]
    with pytest.raises(measure.MeasureError):
        measure.tune_figures(table)
    table = ideal_table()
    table[(5, 7)] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.tune_figures(table)


def test_history_in_either_order():
    assert measure.history_pct(1.0e6, 1.0004e6) == pytest.approx(0.04)
    assert measure.history_pct(1.0004e6, 1.0e6) == pytest.approx(0.04 / 1.0004)


def test_history_bad_frequency_fails():
    with pytest.raises(measure.MeasureError):
        measure.history_pct(0.0, 1.0e6)
    with pytest.raises(measure.MeasureError):
        measure.history_pct(1.0e6, float("nan"))


def test_tune_codes_read_from_names():
    figures = {"f0_4_5_hz": 1.0, "f0_8_8_hz": 2.0, "f0_hz": 3.0, "f0_9_4_hz": 4.0}
    assert measure.tune_codes_from_figures(figures) == {(4, 5): 1.0, (8, 8): 2.0}


def tone(frequency, hd3, points=20000, periods=20):
    time = np.linspace(0, periods / frequency, points)
    value = 0.1 * np.sin(2 * np.pi * frequency * time) + hd3 * 0.1 * np.sin(6 * np.pi * frequency * time + 0.3)
    return time, value + 0.02


def test_hd3_known_tone():
    time, value = tone(2e6, 10 ** (-50 / 20))
    assert measure.hd3_dbc(time, value, 2e6, 16) == pytest.approx(-50, abs=0.05)
    time, value = tone(2e6, 10 ** (-40 / 20))
    assert measure.hd3_dbc(time, value, 2e6, 16) == pytest.approx(-40, abs=0.05)


def test_hd3_short_or_garbled_fails():
    time, value = tone(2e6, 0.01, periods=4)
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(time, value, 2e6, 16)
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(time[:10], value[:10], 2e6, 1)


def test_rising_edges_and_not_falling():
    time = np.linspace(0, 4e-6, 40001)
    value = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 1e6 * time - 0.1))
    edges = measure.rising_edges(time, value, 0.9)
    assert len(edges) == 4
    assert np.diff(edges) == pytest.approx(1e-6, rel=1e-3)
    assert edges[0] == pytest.approx(0.1 / (2 * np.pi) * 1e-6, abs=2e-10)


def test_toggle_time_after_start_transient():
    early = [3.1e-6, 3.9e-6, 4.3e-6]
    steady = list(5e-6 + np.arange(30) * 0.5e-6)
    toggle, frequency = measure.settled_toggle_time(early + steady, 2e-6)
    assert toggle == pytest.approx(3e-6)
    assert frequency == pytest.approx(2e6)


def test_toggle_time_without_edges_fails():
    with pytest.raises(measure.MeasureError):
        measure.settled_toggle_time([1e-6, 2e-6], 0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.settled_toggle_time(list(np.cumsum(np.linspace(0.2e-6, 2e-6, 40))), 0.0)


def test_peak_amplitude():
    time = np.linspace(0, 2e-6, 2001)
    value = 0.1 * np.sin(2 * np.pi * 2e6 * time) + 0.3
    assert measure.peak_amplitude(time, value, 0, 2e-6) == pytest.approx(0.1, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.peak_amplitude(time, value, 3e-6, 4e-6)


def test_follows_matching_and_not():
    edges = np.arange(20) * 0.5e-6
    assert measure.follows(2.0e6, edges)
    assert not measure.follows(2.5e6, edges)
    assert not measure.follows(2.0e6, edges[:4])
