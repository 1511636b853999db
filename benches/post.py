"""Figures that ngspice cannot take itself, from a run's log and waveforms.

Usage: python3 benches/post.py tune|hd3|osc  (in the project root, with SIGNOFF_DIR set)
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from orcbiquad import measure  # noqa: E402


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def log_figures(folder):
    log = folder / "run.log"
    if not log.exists():
        raise measure.MeasureError(f"{log} is missing")
    return measure.read_figures(log.read_text(errors="replace"))


def tune(folder):
    figures = log_figures(folder)
    table = measure.tune_codes_from_figures(figures)
    result = measure.tune_figures(table)
    if "f0_4_4_again_hz" not in figures:
        raise measure.MeasureError("the log has no f0_4_4_again_hz")
    result["history_pct"] = measure.history_pct(table[(4, 4)], figures["f0_4_4_again_hz"])
    return result


def hd3(folder):
    figures = log_figures(folder)
    if "tone_hz" not in figures:
        raise measure.MeasureError("the log has no tone_hz")
    data = measure.read_columns(folder / "hd3_wave.txt", 1)
    return {"hd3_dbc": measure.hd3_dbc(data[:, 0], data[:, 1], figures["tone_hz"], 16)}


def osc(folder):
    figures = log_figures(folder)
    for name in ("t_enable", "supply"):
        if name not in figures:
            raise measure.MeasureError(f"the log has no {name}")
    comp = measure.read_columns(folder / "osc_comp.txt", 1)
    node = measure.read_columns(folder / "osc_node1.txt", 1)
    edges = measure.rising_edges(comp[:, 0], comp[:, 1], figures["supply"] / 2)
    toggle, frequency = measure.settled_toggle_time(edges, figures["t_enable"])
    if not measure.follows(frequency, measure.rising_edges(node[:, 0], node[:, 1], 0.0)):
        raise measure.MeasureError("the comparator toggles, but not at node 1's oscillation")
    stop = node[-1, 0]
    amplitude = measure.peak_amplitude(node[:, 0], node[:, 1], stop - 4 / frequency, stop)
    return {"t_toggle_us": toggle * 1e6, "amp_mvpk": amplitude * 1e3, "f_osc_hz": frequency}


def main(argv):
    jobs = {"tune": tune, "hd3": hd3, "osc": osc}
    if len(argv) != 2 or argv[1] not in jobs:
        print("usage: post.py tune|hd3|osc", file=sys.stderr)
        return 2
    try:
        figures = jobs[argv[1]](run_folder())
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
