"""Model bench: block decks at one corner, the parameter file, the model, one AC run.

Run by sign-off once per corner, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
`python3 benches/model.py --table RUN_FOLDER` writes the oscillator table from the
parameter files of finished runs at the three corners.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from orcbiquad import filter as model  # noqa: E402
from orcbiquad import measure, parameters  # noqa: E402

DECKS = ROOT / "benches" / "model"
TOP = ROOT / "top" / "orcbiquad.spice"
TABLE = ROOT / "model" / "orcbiquad" / "oscillator_table.py"
TABLE_CORNERS = ("tt_027C_1v80", "ss_n40C_1v62", "ff_125C_1v98")
HD3_INPUT_V = 0.05
NOISE_SCALE = 1e6
RAMP_START_S = 2e-6
FALLBACK = re.compile(r"Transient op started", re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def deck(name):
    """A block deck with sign-off's header and netlist, its includes made absolute."""
    path = DECKS / f"{name}.sp"
    title, body = path.read_text().split("\n", 1)
    body = re.sub(r"^\.include\s+(\S+)",
                  lambda match: f".include {(path.parent / match.group(1)).resolve()}",
                  body, flags=re.M)
    return (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{body}")


def simulate(folder, name):
    (folder / f"{name}.sp").write_text(deck(name))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|fatal", log, flags=re.M | re.I):
        raise measure.MeasureError(f"ngspice failed in {name}, see {name}.log")

    # A failed Newton run silently continues from a transient operating point,
    # which can leave the bias core off, so it voids the deck.
    if FALLBACK.search(log):
        raise measure.MeasureError(f"{name} reached its operating point only by the transient fallback")
    return measure.read_figures(log)


def pick(figures, deck_name, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise measure.MeasureError(f"{deck_name} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def pair(figures, deck_name, name):
    real, imaginary = pick(figures, deck_name, f"{name}_re", f"{name}_im")
    return [real, imaginary]


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise measure.MeasureError(f"cannot read the value {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def capacitors(path, subcircuit=None):
    """Capacitor elements of a netlist (or of one subcircuit in it) as (node, node, farad)."""
    found, inside = [], subcircuit is None
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = subcircuit is None or words[1] == subcircuit
        elif keyword == ".ends":
            inside = subcircuit is None
        elif inside and keyword.startswith("c") and len(words) >= 4:
            found.append((words[1].lower(), words[2].lower(), spice_number(words[3])))
    return found


def differential_capacitance(elements, positive, negative, grounds=("vss", "vdd", "0")):
    """Differential capacitance of a node pair: grounded halves count a quarter each,
    a capacitor between the two counts whole."""
    total = 0.0
    for first, second, value in elements:
        nodes = {first, second}
        if nodes == {positive, negative}:
            total += value
        elif nodes & {positive, negative} and nodes & set(grounds):
            total += value / 4
    return total


def wiring():
    top = capacitors(TOP, "orcbiquad")
    bench = capacitors(DECKS / "ac.sp")
    return {
        "node1_f": differential_capacitance(top, "outp", "outn"),
        "node2_f": differential_capacitance(top, "v2p", "v2n"),
        "load_node1_f": differential_capacitance(bench, "outp", "outn"),
    }


def read_sweep(path, names):
    """Frequencies and one complex array per name from a wrdata file of complex vectors."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 1 + 2 * len(names) or data.shape[0] < 2:
        raise measure.MeasureError(f"{path.name} must hold frequency and {len(names)} complex vectors")
    return data[:, 0], {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}


def sweep_parameters(folder):
    files = [
        ("unit_ac.txt", [("unit", "gm"), ("unit", "y_in"), ("unit", "y_out")]),
        ("integrator_in4.txt", [("integrator", "gm_4"), ("integrator", "y_in_4")]),
        ("integrator_out4.txt", [("integrator", "y_out_4")]),
        ("integrator_in8.txt", [("integrator", "gm_8"), ("integrator", "y_in_8")]),
        ("integrator_out8.txt", [("integrator", "y_out_8")]),
        ("loads_ac.txt", [("sense", "y"), ("ngm", "y_node1_idle"), ("ngm", "y_node2_idle"),
                          ("ngm", "y_node1_on"), ("ngm", "y_node2_on"), ("comparator", "y_off"),
                          ("comparator", "y_on_high"), ("comparator", "y_on_low")]),
    ]
    sweep, frequencies = {}, None
    for name, figures in files:
        found, values = read_sweep(folder / name, figures)
        if frequencies is None:
            frequencies = found
        elif found.shape != frequencies.shape or not np.allclose(found, frequencies, rtol=1e-9):
            raise measure.MeasureError(f"{name} is swept over other frequencies")
        for (group, key), value in values.items():
            sweep.setdefault(group, {})[key] = [[v.real, v.imag] for v in value]
    sweep["frequency_hz"] = frequencies.tolist()
    return sweep


def unit_parameters(folder):
    figures = simulate(folder, "unit")
    unit = {key: pair(figures, "unit", f"unit_{name}")
            for key, name in [("gm", "gm"), ("y_in", "yin"), ("y_out", "yout")]}

    ramp = np.loadtxt(folder / "unit_curve.txt", ndmin=2)
    noise = measure.read_columns(folder / "unit_noise.txt", 1)
    if ramp.shape[1] != 3:
        raise measure.MeasureError("unit_curve.txt must hold time, voltage and current")

    # the rising part of the ramp, one point a voltage
    rising = ramp[ramp[:, 0] >= RAMP_START_S]
    voltage, first = np.unique(rising[:, 1], return_index=True)
    curve = np.column_stack([voltage, rising[first, 2]])
    if curve.shape[0] < 16 or noise.shape[0] < 8:
        raise measure.MeasureError("the unit deck wrote too few points")

    # onoise is 1e6 V per A of (ip - in), twice the differential current
    current_psd = (noise[:, 1] / (2 * NOISE_SCALE)) ** 2
    return unit, {"v": curve[:, 0].tolist(), "i": curve[:, 1].tolist()}, {
        "frequency_hz": noise[:, 0].tolist(), "current_a2_per_hz": current_psd.tolist()}


def ngm_curve(folder):
    simulate(folder, "ngm")
    ramp = np.loadtxt(folder / "ngm_curve.txt", ndmin=2)
    if ramp.shape[1] != 3:
        raise measure.MeasureError("ngm_curve.txt must hold time, voltage and current")
    rising = ramp[ramp[:, 0] >= RAMP_START_S]
    voltage, first = np.unique(rising[:, 1], return_index=True)
    if voltage.size < 16:
        raise measure.MeasureError("the ngm deck wrote too few points")
    return {"v": voltage.tolist(), "i": rising[first, 2].tolist()}


def integrator_parameters(folder):
    figures = simulate(folder, "integrator")
    return {f"{key}_{units}": pair(figures, "integrator", f"integrator_{name}{units}")
            for key, name in [("gm", "gm"), ("y_in", "yin"), ("y_out", "yout")] for units in (4, 8)}


def load_parameters(folder):
    figures = simulate(folder, "loads")
    (tail,) = pick(figures, "loads", "ngm_tail_a")
    high, low = pick(figures, "loads", "comparator_high_v", "comparator_low_v")
    supply = float(os.environ["SIGNOFF_VDD"])
    if not (high > 0.9 * supply and low < 0.1 * supply):
        raise measure.MeasureError(f"the held comparators did not decide ({high:.3g} V, {low:.3g} V)")
    return (
        {"y": pair(figures, "loads", "y_sense")},
        {"y_node1_idle": pair(figures, "loads", "y_ngm1_idle"),
         "y_node2_idle": pair(figures, "loads", "y_ngm2_idle"),
         "y_node1_on": pair(figures, "loads", "y_ngm1_on"),
         "y_node2_on": pair(figures, "loads", "y_ngm2_on"),
         "tail_a": tail},
        {"y_off": pair(figures, "loads", "y_comparator_off"),
         "y_on_high": pair(figures, "loads", "y_comparator_high"),
         "y_on_low": pair(figures, "loads", "y_comparator_low")},
    )


def measure_parameters(folder):
    unit, curve, noise = unit_parameters(folder)
    sense, ngm, comparator = load_parameters(folder)
    return {
        "corner": os.environ["SIGNOFF_CORNER"],
        "conditions": {"frequency_hz": 2e6, "temperature_c": float(os.environ["SIGNOFF_TEMP"]),
                       "vdd": float(os.environ["SIGNOFF_VDD"])},
        "unit": unit,
        "unit_curve": curve,
        "unit_noise": noise,
        "integrator": integrator_parameters(folder),
        "sense": sense,
        "ngm": ngm,
        "ngm_curve": ngm_curve(folder),
        "comparator": comparator,
        "sweep": sweep_parameters(folder),
        "wiring": wiring(),
    }


def committed_k_osc():
    try:
        from orcbiquad import oscillator_table
    except ImportError as error:
        raise measure.MeasureError(f"no oscillator table: {error}") from error
    return oscillator_table.K_OSC


def run_corner():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / parameters.FILE_NAME
    parameters.dump(path, measure_parameters(folder))
    figures = model.summary(parameters.load(path), *model.NOMINAL, hd3_input_v=HD3_INPUT_V)

    transistors = simulate(folder, "ac")
    f0_ac, q_ac, gain_ac, noise_ac = pick(transistors, "ac", "f0_hz", "q", "peak_gain_db", "noise_uvrms")
    figures.update({
        "f0_ac_hz": f0_ac,
        "f0_error_pct": model.error_pct(figures["f0_model_hz"], f0_ac),
        "q_ac": q_ac,
        "gain_ac_db": gain_ac,
        "noise_ac_uvrms": noise_ac,
    })
    for name, value in figures.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")

    # k_osc last, so a run without the table still leaves its figures for --table
    k_osc = committed_k_osc()
    print(f"k_osc = {k_osc:.6g}")
    print(f"count_error_model_pct = {abs(k_osc * figures['osc_ratio'] - 1) * 100:.4g}")
    return 0


def corner_parameters(run_folder, corner):
    found = sorted(Path(run_folder).resolve().glob(f"**/{corner}/{parameters.FILE_NAME}"))
    if len(found) != 1:
        raise measure.MeasureError(f"expected one {corner} parameter file under {run_folder}, found {len(found)}")
    values = parameters.load(found[0])
    if values["corner"] != corner:
        raise measure.MeasureError(f"{found[0]} is from {values['corner']}")
    return found[0], values


def write_table(run_folder):
    tables = {}
    for corner in TABLE_CORNERS:
        _, values = corner_parameters(run_folder, corner)
        tables[corner] = model.ratio_table(values)
    ratios = model.centre_table(list(tables.values()))
    k_osc = 1.0 / ratios[model.NOMINAL]
    lines = [
        f"# generated by `python3 benches/model.py --table {run_folder}` from its parameter files; do not edit",
        '"""Test-mode frequency over f0 from the filter model, at each code the midpoint of the least',
        f'and greatest ratio of {", ".join(TABLE_CORNERS[:-1])} and {TABLE_CORNERS[-1]}."""',
        "",
        f"K_OSC = {k_osc:.5f}",
        "",
        "# (n3, n4): f_osc / f0",
        "RATIO = {",
    ]
    for (n3, n4), ratio in sorted(ratios.items()):
        lines.append(f"    ({n3}, {n4}): {ratio:.5f},")
    lines += ["}", ""]
    TABLE.write_text("\n".join(lines))
    for corner, table in tables.items():
        print(f"ratio_nominal_{corner} = {table[model.NOMINAL]:.5f}")
    print(f"k_osc = {k_osc:.5f}")
    print(f"ratio_min = {min(ratios.values()):.5f}")
    print(f"ratio_max = {max(ratios.values()):.5f}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--table", metavar="RUN_FOLDER", help="write the oscillator table")
    options = parser.parse_args(argv)
    if options.table:
        return write_table(options.table)
    return run_corner()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (measure.MeasureError, parameters.ParameterError, model.ModelError, KeyError, OSError,
            ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
