import pytest

import model_corners as corners
from orcbiquad import filter as model
from orcbiquad import measure

MODEL_LOG = """f0_ac_hz = 2e+06
amp_mvpk = 110.5
osc_ratio = 0.925
d_pct = 7.5
d_constant_pct = 0.5
d_compression_pct = 7.0
d_ngm_load_pct = 0.2
d_comparator_pct = 0.1
d_harmonics_pct = 0.05
d_rest_pct = 0.15
"""
OSC_LOG = "t_toggle_us = 9.1\namp_mvpk = 113.8\nf_osc_hz = 1.8465e+06\n"


def write_run(folder, corner, model_log=MODEL_LOG, osc_log=OSC_LOG):
    for bench, name, text in (("model", "command.log", model_log), ("osc", "post.log", osc_log)):
        path = folder / "spec" / bench / corner
        path.mkdir(parents=True)
        (path / name).write_text(text)


def test_row_from_both_benches(tmp_path):
    write_run(tmp_path, "tt_027C_1v80")
    model_figures = corners.bench_figures(tmp_path, "model", "tt_027C_1v80", corners.MODEL_FIGURES)
    osc_figures = corners.bench_figures(tmp_path, "osc", "tt_027C_1v80", corners.OSC_FIGURES)
    row = corners.compare(model_figures, osc_figures)
    assert row["ratio_transistors"] == pytest.approx(0.92325)
    assert row["d_transistors_pct"] == pytest.approx(7.675)
    assert row["ratio_error_pct"] == pytest.approx((0.925 / 0.92325 - 1) * 100)
    assert row["amp_transistors_mv"] == pytest.approx(113.8)
    assert row["amp_model_mv"] == pytest.approx(110.5)
    assert row["d_constant_pct"] == pytest.approx(0.5)


def test_error_is_the_same_either_side():
    osc = {"f_osc_hz": 1.8e6, "amp_mvpk": 100.0}
    high = dict(zip(corners.MODEL_FIGURES, [2e6, 100.0, 0.9 * 1.01] + [0.0] * 7))
    low = dict(zip(corners.MODEL_FIGURES, [2e6, 100.0, 0.9 * 0.99] + [0.0] * 7))
    assert corners.compare(high, osc)["ratio_error_pct"] == pytest.approx(1.0)
    assert corners.compare(low, osc)["ratio_error_pct"] == pytest.approx(1.0)


def test_spread_in_either_order():
    assert corners.spread([0.3, 1.2, 0.7]) == pytest.approx(0.9)
    assert corners.spread([1.2, 0.3, 0.7]) == pytest.approx(0.9)
    with pytest.raises(measure.MeasureError):
        corners.spread([])


def test_centre_of_the_corners_in_either_order():
    slow = {(6, 6): 0.90, (4, 4): 0.92}
    typical = {(6, 6): 0.93, (4, 4): 0.94}
    fast = {(6, 6): 0.95, (4, 4): 0.96}
    for order in ([slow, typical, fast], [fast, slow, typical]):
        centre = model.centre_table(order)
        assert centre[(6, 6)] == pytest.approx(0.925)
        assert centre[(4, 4)] == pytest.approx(0.94)
    with pytest.raises(model.ModelError):
        model.centre_table([typical])
    with pytest.raises(model.ModelError):
        model.centre_table([slow, {(6, 6): 0.93}])


def test_missing_run_fails(tmp_path):
    write_run(tmp_path, "tt_027C_1v80")
    with pytest.raises(measure.MeasureError):
        corners.bench_figures(tmp_path, "osc", "ss_n40C_1v62", corners.OSC_FIGURES)


def test_two_runs_of_one_corner_fail(tmp_path):
    write_run(tmp_path / "first", "tt_027C_1v80")
    write_run(tmp_path / "second", "tt_027C_1v80")
    with pytest.raises(measure.MeasureError):
        corners.bench_figures(tmp_path, "model", "tt_027C_1v80", corners.MODEL_FIGURES)


def test_garbled_log_fails(tmp_path):
    write_run(tmp_path, "tt_027C_1v80", osc_log="t_toggle_us = 9.1\nf_osc_hz = 1.8465e+06 Hz\n")
    with pytest.raises(measure.MeasureError):
        corners.bench_figures(tmp_path, "osc", "tt_027C_1v80", corners.OSC_FIGURES)


def test_corners_of_the_configuration(tmp_path):
    names = corners.corners()
    assert names[:3] == ["tt_027C_1v80", "ss_n40C_1v62", "ff_125C_1v98"]
    assert len(names) == len(set(names)) == 7
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]]\nname = \n")
    with pytest.raises(measure.MeasureError):
        corners.corners(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text("kind = 'models'\n")
    with pytest.raises(measure.MeasureError):
        corners.corners(empty)


def test_table_holds_every_corner(tmp_path):
    row = corners.compare(dict(zip(corners.MODEL_FIGURES, [2e6, 110.0, 0.93] + [0.1] * 7)),
                          {"f_osc_hz": 1.85e6, "amp_mvpk": 112.0})
    text = corners.rst({"tt_027C_1v80": row, "ss_n40C_1v62": row}, "build/run")
    assert text.count("   * - tt_027C_1v80") == 2
    assert "0.9250" in text and "110.0" in text
