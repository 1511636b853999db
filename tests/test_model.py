import json
import math

import numpy as np
import pytest

from orcbiquad import filter as model
from orcbiquad import parameters

GU = 10e-6
C = 4.8e-12
F_REF = 2e6
TAIL = 4e-6


def ideal(unit_curve=None, ngm_ratio=1.5):
    """An ideal biquad: lossless capacitors, real transconductances, nothing else."""
    omega = 2 * math.pi * F_REF
    v = np.linspace(-0.4, 0.4, 161)
    curve = unit_curve(v) if unit_curve else GU * v
    limit = TAIL / (2 * ngm_ratio * 2 * GU)
    values = {
        "corner": "ideal",
        "conditions": {"frequency_hz": F_REF, "temperature_c": 27.0, "vdd": 1.8},
        "unit": {"gm": [GU, 0.0], "y_in": [0.0, 0.0], "y_out": [0.0, 0.0]},
        "integrator": {"gm_4": [4 * GU, 0.0], "gm_8": [8 * GU, 0.0],
                       "y_in_4": [0.0, 0.0], "y_in_8": [0.0, 0.0],
                       "y_out_4": [0.0, omega * C], "y_out_8": [0.0, omega * C]},
        "sense": {"y": [0.0, 0.0]},
        "ngm": {"y_node1_idle": [0.0, 0.0], "y_node2_idle": [0.0, 0.0],
                "y_node1_on": [-ngm_ratio * 2 * GU, 0.0], "y_node2_on": [0.0, 0.0], "tail_a": TAIL},
        "comparator": {"y_off": [0.0, 0.0], "y_on_high": [0.0, 0.0], "y_on_low": [0.0, 0.0]},
        "wiring": {"node1_f": 0.0, "node2_f": 0.0, "load_node1_f": 0.0},
        "unit_curve": {"v": v.tolist(), "i": curve.tolist()},
        "ngm_curve": {"v": v.tolist(), "i": (-0.5 * TAIL * np.tanh(v / limit)).tolist()},
        "unit_noise": {"frequency_hz": np.geomspace(1e4, 1e8, 9).tolist(),
                       "current_a2_per_hz": [1e-24] * 9},
    }
    return with_sweep(values)


def with_sweep(values):
    """The sweep of every complex figure from its value at F_REF: an admittance as a
    constant conductance and capacitance, a transconductance as a constant delay."""
    frequencies = np.arange(0.5e6, 8.01e6, 0.25e6).tolist()
    sweep = {"frequency_hz": frequencies}
    for group, keys in parameters.COMPLEX.items():
        for key in keys:
            real, imaginary = values[group][key]
            if key.startswith("gm"):
                value = complex(real, imaginary)
                points = [abs(value) * np.exp(1j * np.angle(value) * f / F_REF) for f in frequencies]
            else:
                points = [complex(real, imaginary * f / F_REF) for f in frequencies]
            sweep.setdefault(group, {})[key] = [[v.real, v.imag] for v in points]
    values["sweep"] = sweep
    return values


def loaded(values):
    return parameters.validate(with_sweep(values))


@pytest.mark.parametrize("n3, n4", [(6, 6), (4, 8), (8, 4), (5, 7)])
def test_ideal_biquad_f0_q_gain(n3, n4):
    f = model.Filter(loaded(ideal()), n3, n4)
    assert f.f0() == pytest.approx(math.sqrt(n3 * n4) * GU / (2 * math.pi * C), rel=1e-5)
    assert f.q() == pytest.approx(math.sqrt(n3 * n4) / 2, rel=1e-5)
    assert f.peak_gain() == pytest.approx(1.0, rel=1e-6)


def test_gm2_damps_and_sets_the_gain():
    values = ideal()
    values["unit"]["gm"] = [2 * GU, 0.0]
    f = model.Filter(loaded(values))
    # gm1 and gm2 both double: Q halves, the gain stays at one
    assert f.q() == pytest.approx(1.5, rel=1e-5)
    assert f.peak_gain() == pytest.approx(1.0, rel=1e-6)
    # |H| is the same with Gm2's sign swapped, the phase at f0 is not
    assert f.response(f.f0()).real > 0


def test_node_conductance_lowers_q():
    values = ideal()
    values["sense"]["y"] = [0.1 * 2 * GU, 0.0]
    f = model.Filter(loaded(values))
    # G on both nodes: s^2 C^2 + s C (2 G + gm2) + G (G + gm2) + gm3 gm4
    g, gm2 = 0.2 * GU, 2 * GU
    assert f.q() == pytest.approx(math.sqrt(g * (g + gm2) + (6 * GU) ** 2) / (2 * g + gm2), rel=5e-3)
    unloaded = model.Filter(loaded(values), loaded=False)
    assert unloaded.q() == pytest.approx(3.0, rel=1e-5)


def test_error_pct_either_order():
    assert model.error_pct(2.06e6, 2.0e6) == pytest.approx(3.0)
    assert model.error_pct(1.94e6, 2.0e6) == pytest.approx(3.0)


@pytest.mark.parametrize("g", [0.05 * GU, -0.05 * GU])
def test_q_shift_either_way(g):
    values = ideal()
    values["sense"]["y"] = [g, 0.0]
    gm2 = 2 * GU
    q = math.sqrt(g * (g + gm2) + (6 * GU) ** 2) / (2 * g + gm2)
    assert model.summary(loaded(values))["q_shift_pct"] == pytest.approx(abs(q / 3 - 1) * 100, rel=5e-3)


def test_noise_of_white_unit_currents():
    f = model.Filter(loaded(ideal()))
    # both node impedances integrate to 1 / (4 gm2 C) over all frequencies in Hz when
    # gm3 = gm4, with ten units on node 1 and six on node 2
    density = 1e-24
    total = f.output_noise(band_hz=(1e3, 1e9)) ** 2
    assert total == pytest.approx((10 + 6) * density / (4 * 2 * GU * C), rel=0.01)


def test_third_harmonic_of_a_cubic():
    g1, g3, amplitude = 1e-5, -2e-4, 0.1
    unit = model.Compression(np.linspace(-0.4, 0.4, 161),
                             g1 * np.linspace(-0.4, 0.4, 161) + g3 * np.linspace(-0.4, 0.4, 161) ** 3)
    assert unit.gain(amplitude) == pytest.approx(1 + 0.75 * g3 / g1 * amplitude ** 2, rel=1e-4)
    assert unit.third(amplitude) == pytest.approx(0.25 * g3 / g1 * amplitude ** 3, rel=1e-3)


def test_hd3_rises_40_db_a_decade():
    values = loaded(ideal(lambda v: GU * (v - 3 * v ** 3)))
    f = model.Filter(values)
    low, high = f.hd3_dbc(0.01), f.hd3_dbc(0.02)
    assert high - low == pytest.approx(20 * math.log10(4), abs=0.05)
    assert -120 < low < -60


def test_linear_hd3_is_negligible():
    assert model.Filter(loaded(ideal())).hd3_dbc(0.05) < -150


def test_tanh_describing_function():
    limit, amplitude = 0.08, 0.1
    v = np.linspace(-0.4, 0.4, 801)
    ngm = model.Compression(v, 0.5 * TAIL * np.tanh(v / limit))
    theta = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    current = 0.5 * TAIL * np.tanh(amplitude * np.cos(theta) / limit)
    fundamental = 2 * abs(np.fft.rfft(current)[1]) / theta.size
    assert ngm.slope == pytest.approx(0.5 * TAIL / limit, rel=1e-4)
    assert ngm.gain(amplitude) * ngm.slope * amplitude == pytest.approx(fundamental, rel=1e-4)
    assert ngm.gain(1e-6) == pytest.approx(1.0, rel=1e-6)


def test_ideal_oscillator_amplitude_and_frequency():
    # linear units: the tanh alone limits, at the nominal frequency
    ratio = 1.05
    values = loaded(ideal(ngm_ratio=ratio))
    oscillator = model.Oscillator(values)
    amplitude, frequency = oscillator.solve()
    limit = TAIL / (2 * ratio * 2 * GU)
    # small-swing tanh: g (1 - (A / V_L)^2 / 4) = gm2
    assert amplitude == pytest.approx(2 * limit * math.sqrt(1 - 1 / ratio), rel=0.06)
    assert frequency == pytest.approx(6 * GU / (2 * math.pi * C), rel=2e-5)
    assert oscillator.ratio() == pytest.approx(1.0, rel=2e-5)
    df_amplitude, df_frequency = oscillator.describing_function()
    assert df_frequency == pytest.approx(6 * GU / (2 * math.pi * C), rel=1e-6)
    assert amplitude == pytest.approx(df_amplitude, rel=2e-3)


def test_strong_tanh_harmonics_lower_the_frequency():
    # a third harmonic at node 1 lowers the frequency below the describing function's
    oscillator = model.Oscillator(loaded(ideal(ngm_ratio=1.5)))
    _, frequency = oscillator.solve()
    _, df_frequency = oscillator.describing_function()
    assert 1e-4 < 1 - frequency / df_frequency < 3e-3


def test_node_two_loss_needs_more_ngm_and_keeps_the_frequency():
    # G on node 2 moves the loop's frequency by sqrt(1 - G^2/gm^2): 0.05 % for G = gm/30
    values = ideal(ngm_ratio=1.2)
    values["ngm"]["y_node2_on"] = [6 * GU / 30, 0.0]
    oscillator = model.Oscillator(loaded(values))
    amplitude, frequency = oscillator.solve()
    natural = 6 * GU / (2 * math.pi * C)
    assert oscillator.describing_function()[1] == pytest.approx(natural * math.sqrt(1 - 1 / 900), rel=1e-6)
    assert frequency == pytest.approx(natural * math.sqrt(1 - 1 / 900), rel=3e-4)
    assert amplitude < model.Oscillator(loaded(ideal(ngm_ratio=1.2))).solve()[0]


@pytest.mark.parametrize("phase", [0.01, -0.01])
def test_excess_phase_as_a_delay(phase):
    values = ideal(ngm_ratio=1.1)
    values["integrator"]["gm_4"] = [4 * GU * math.cos(phase), -4 * GU * math.sin(phase)]
    values["integrator"]["gm_8"] = [8 * GU * math.cos(phase), -8 * GU * math.sin(phase)]
    oscillator = model.Oscillator(loaded(values))
    gain, delay = oscillator._lags()[1]
    # read from the sweep at the oscillation frequency, a little below F_REF
    assert delay == pytest.approx(phase / (2 * math.pi * F_REF), rel=1e-3)
    assert gain * math.hypot(1, 2 * math.pi * oscillator.f_ref * delay) == pytest.approx(6 * GU, rel=1e-6)

    # near the small-signal limit the time-domain loop meets the describing function,
    # whose delay is exact; a lag in the resonator loop adds negative conductance at
    # node 1 and raises the swing, a lead lowers it
    amplitude, frequency = oscillator.solve()
    df_amplitude, df_frequency = oscillator.describing_function()
    assert amplitude == pytest.approx(df_amplitude, rel=3e-3)
    assert frequency == pytest.approx(df_frequency, rel=3e-4)
    plain = model.Oscillator(loaded(ideal(ngm_ratio=1.1))).solve()[0]
    assert (amplitude > 1.1 * plain) if phase > 0 else (amplitude < 0.9 * plain)


def test_crossing_of_a_cubic_step():
    # x^3 - 0.5 over a unit step: the zero is at 0.5^(1/3), found from both ends' slopes
    assert model.Oscillator._crossing(-0.5, 0.0, 0.5, 3.0) == pytest.approx(0.5 ** (1 / 3), rel=1e-9)
    assert model.Oscillator._crossing(-0.3, 1.0, 0.7, 1.0) == pytest.approx(0.3, rel=1e-9)


def test_compressed_integrators_slow_the_oscillator():
    values = loaded(ideal(lambda v: GU * (v - 3 * v ** 3)))
    amplitude, frequency = model.Oscillator(values).solve()
    assert frequency < 6 * GU / (2 * math.pi * C)
    assert amplitude > 0


def test_no_oscillation_without_enough_ngm():
    with pytest.raises(model.ModelError):
        model.Oscillator(loaded(ideal(ngm_ratio=0.9))).solve()


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / parameters.FILE_NAME
    parameters.dump(path, ideal())
    values = parameters.load(path)
    assert values["unit"]["gm"] == complex(GU, 0.0)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "parameters.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / parameters.FILE_NAME
    path.write_text('{"corner": "tt", "unit": {"gm": [1e-5, ')
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


@pytest.mark.parametrize("group, key", [("unit", "gm"), ("integrator", "y_out_8"),
                                        ("ngm", "tail_a"), ("wiring", "node2_f"),
                                        ("unit_noise", "current_a2_per_hz")])
def test_missing_key_fails(tmp_path, group, key):
    values = ideal()
    del values[group][key]
    path = tmp_path / parameters.FILE_NAME
    path.write_text(json.dumps(values))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


def test_bad_values_fail():
    for change in (lambda v: v["unit"].update(gm=[float("nan"), 0.0]),
                   lambda v: v["unit"].update(gm=["1e-5", 0.0]),
                   lambda v: v["integrator"].update(gm_8=[1e-6, 0.0]),
                   lambda v: v["unit_curve"].update(i=[0.0] * 5)):
        values = ideal()
        change(values)
        with pytest.raises(parameters.ParameterError):
            parameters.validate(values)


def test_curve_reach_is_the_shorter_side():
    for low, high in ((-0.3, 0.4), (-0.4, 0.3)):
        v = np.linspace(low, high, 141)
        assert model.Compression(v, GU * v).reach == pytest.approx(0.3)


def test_wiring_capacitance_from_a_netlist(tmp_path):
    import model as bench

    netlist = tmp_path / "top.spice"
    netlist.write_text(
        ".subckt top outp outn v2p v2n vdd vss\n"
        "cwp outp vss 20f\ncwn outn vss 20f\ncfly outp outn 1p   ; floating\n"
        "csupply outn vdd 4f\ncinput inp vss 2f\n.ends top\n"
        ".subckt other outp outn vss\ncx outp vss 1n\n.ends other\n"
        "cload outp 0 0.1p\ncloadn outn 0 100f\n")
    inside = bench.capacitors(netlist, "top")
    assert bench.differential_capacitance(inside, "outp", "outn") == pytest.approx(1e-12 + 11e-15)
    assert bench.differential_capacitance(inside, "v2p", "v2n") == 0.0
    everything = bench.capacitors(netlist)
    assert bench.differential_capacitance(everything, "outp", "outn") == pytest.approx(
        1e-12 + 11e-15 + 0.25e-9 + 50e-15)
    assert bench.spice_number("1meg") == 1e6
    with pytest.raises(bench.measure.MeasureError):
        bench.spice_number("12x")


def test_transient_fallback_is_seen():
    import model as bench

    assert bench.FALLBACK.search("Warning: source stepping failed\nNote: Transient op started\n")
    assert not bench.FALLBACK.search("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_table_corner_parameters(tmp_path):
    import model as bench

    for corner, claimed in (("tt_027C_1v80", "tt_027C_1v80"), ("ss_n40C_1v62", "ff_125C_1v98")):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        values = ideal()
        values["corner"] = claimed
        parameters.dump(folder / parameters.FILE_NAME, values)
    path, values = bench.corner_parameters(tmp_path, "tt_027C_1v80")
    assert values["corner"] == "tt_027C_1v80" and path.parent.name == "tt_027C_1v80"
    # a file from another corner, a corner with no file, and a corner run twice all fail
    with pytest.raises(bench.measure.MeasureError):
        bench.corner_parameters(tmp_path, "ss_n40C_1v62")
    with pytest.raises(bench.measure.MeasureError):
        bench.corner_parameters(tmp_path, "ff_125C_1v98")
    again = tmp_path / "again" / "tt_027C_1v80"
    again.mkdir(parents=True)
    parameters.dump(again / parameters.FILE_NAME, ideal())
    with pytest.raises(bench.measure.MeasureError):
        bench.corner_parameters(tmp_path, "tt_027C_1v80")


def test_frequency_shift_names_the_comparator_load():
    # the powered comparator adds 1 % to C1: the loop runs 1 - 1/sqrt(1.01) below f0
    values = ideal(ngm_ratio=1.05)
    load = [0.0, 2 * math.pi * F_REF * 0.01 * C]
    values["comparator"]["y_on_high"] = load
    values["comparator"]["y_on_low"] = load
    shift = model.frequency_shift(loaded(values))
    expected = 100 * (1 - 1 / math.sqrt(1.01))
    assert shift["d_comparator_pct"] == pytest.approx(expected, rel=2e-3)
    assert shift["d_constant_pct"] == pytest.approx(expected, rel=5e-3)
    assert abs(shift["d_compression_pct"]) < 1e-4
    assert abs(shift["d_ngm_load_pct"]) < 1e-4


def test_frequency_shift_of_compressed_integrators():
    shift = model.frequency_shift(loaded(ideal(lambda v: GU * (v - 3 * v ** 3), ngm_ratio=1.3)))
    assert shift["d_compression_pct"] > 10 * abs(shift["d_constant_pct"])
    assert shift["d_pct"] == pytest.approx(shift["d_constant_pct"] + shift["d_compression_pct"])


def test_blocks_read_at_another_frequency():
    values = ideal()
    values["sense"]["y"] = [1e-7, 2 * math.pi * F_REF * 0.1e-12]
    view = model.at_frequency(loaded(values), 1.5e6)
    assert view["conditions"]["frequency_hz"] == 1.5e6
    sense = model.Admittance.measured(view["sense"]["y"], 1.5e6)
    assert sense.conductance == pytest.approx(1e-7, rel=1e-9)
    assert sense.capacitance == pytest.approx(0.1e-12, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.at_frequency(loaded(values), 9e6)


def test_loss_that_grows_with_frequency_is_read_at_the_oscillation():
    # a sense loss rising with frequency: the loop at 2 MHz reads less loss when it
    # runs lower, here because C1 and C2 are larger
    values = loaded(ideal(ngm_ratio=1.1))
    frequencies = values["sweep"]["frequency_hz"]
    values["sweep"]["sense"]["y"] = [complex(2e-7 * f / F_REF, 0.0) for f in frequencies]
    at_reference = model.Oscillator(values).solve()[0]
    for key in ("y_out_4", "y_out_8"):
        values["sweep"]["integrator"][key] = [2 * v for v in values["sweep"]["integrator"][key]]
        values["integrator"][key] = 2 * values["integrator"][key]
    oscillator = model.Oscillator(values)
    assert oscillator.f_ref == pytest.approx(F_REF / 2, rel=1e-2)
    assert oscillator.filter.node1["sense network"].conductance == pytest.approx(
        2e-7 * oscillator.f_ref / F_REF, rel=1e-6)
    assert oscillator.solve()[0] > at_reference


def test_sweep_files_must_agree(tmp_path):
    import model as bench

    rows = "\n".join(f"{f:.6e} 1e-6 2e-6 3e-6 4e-6" for f in (1e6, 2e6, 3e6))
    (tmp_path / "good.txt").write_text(rows + "\n")
    frequency, found = bench.read_sweep(tmp_path / "good.txt", ["a", "b"])
    assert frequency.tolist() == [1e6, 2e6, 3e6]
    assert found["b"][1] == complex(3e-6, 4e-6)
    with pytest.raises(bench.measure.MeasureError):
        bench.read_sweep(tmp_path / "good.txt", ["a", "b", "c"])
    with pytest.raises(OSError):
        bench.read_sweep(tmp_path / "missing.txt", ["a"])


def test_garbled_sweep_fails():
    for change in (lambda s: s.update(frequency_hz=[2e6, 1e6]),
                   lambda s: s["unit"].update(gm=s["unit"]["gm"][:-1]),
                   lambda s: s["ngm"].pop("y_node1_on"),
                   lambda s: s["sense"].update(y=[[1e-7]] * len(s["frequency_hz"]))):
        values = ideal()
        change(values["sweep"])
        with pytest.raises(parameters.ParameterError):
            parameters.validate(values)
    values = ideal()
    del values["sweep"]
    with pytest.raises(parameters.ParameterError):
        parameters.validate(values)
