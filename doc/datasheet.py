import argparse
import csv
import hashlib
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from orcbiquad import measure, tester  # noqa: E402

CONFIG = ROOT / "signoff" / "orcbiquad.toml"
TYPICAL = "tt_027C_1v80"
UNITS = range(4, 9)
DPI = 80
NOT_RUN = "not run"

# The sense bench's netlist holds the extracted array for its bias lines, but its
# figure comes from schematic units and a cmfb, so the run folder cannot tell.
SCHEMATIC_ONLY = {"bias", "sense"}
NOT_SPICE = {
    "model": "model",
    "logic": "RTL",
    "flow": "routed sky130hd",
}

# model figures and the transistor figures they stand beside
MODEL_PAIRS = [
    ("noise_uvrms", "Output noise, 100 kHz to 10 MHz", "uV", "noise", "vn_out_uvrms"),
    ("hd3_dbc", "HD3 at f0, 100 mVpp input", "dBc", "hd3", "hd3_dbc"),
    ("amp_mvpk", "Oscillation amplitude, peak differential", "mV", "osc", "amp_mvpk"),
    ("f0_model_hz", "f0 at nominal code", "MHz", "ac", "f0_hz"),
    ("f0_error_pct", "f0, model against transistors", "%", None, None),
    ("q_shift_pct", "Q shift from loading (transistors: sense-network loss)", "%", "sense", "loss_pct"),
    ("k_osc", "k_osc (transistors: AC f0 over count / 64 us)", "", "trim", None),
]


class DatasheetError(RuntimeError):
    pass


# configuration

def read_configuration(path):
    project = tomllib.loads(path.read_text())
    limits_path = ROOT / project["include"]
    limits = tomllib.loads(limits_path.read_text())
    corners = limits.get("corner", []) + project.get("corner", [])
    rows = limits.get("spec", []) + project.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path} and {limits_path} hold no corners or no rows")
    names = [corner["name"] for corner in corners]
    if TYPICAL not in names:
        raise DatasheetError(f"the configuration has no corner {TYPICAL}")
    return corners, rows


# the run

class Run:
    def __init__(self, folder):
        self.folder = folder
        report_path = folder / "report.json"
        values_path = folder / "spec" / "values.csv"
        for path in (report_path, values_path):
            if not path.exists():
                raise DatasheetError(f"{path} is missing: is {folder} a sign-off run?")
        self.report = json.loads(report_path.read_text())
        inputs = json.dumps(self.report.get("inputs", {}), sort_keys=True)
        self.digest = hashlib.sha256(inputs.encode()).hexdigest()[:12]
        self.verdict = self.report.get("verdict", "unknown")
        self.version = self.report.get("version", "unknown")
        self.values = {}
        with values_path.open(newline="") as handle:
            for record in csv.DictReader(handle):
                try:
                    value = float(record["value"])
                except (KeyError, ValueError):
                    raise DatasheetError(f"{values_path}: unreadable line {record}")
                self.values.setdefault(record["row"], []).append((record["where"], value))
        self.items = {item["name"]: item for item in self.report.get("checks", {}).get("spec", {}).get("items", [])}
        self.table_status = read_table_status(folder / "spec" / "table.md")
        self._netlists = {}

    def name(self):
        try:
            shown = self.folder.resolve().relative_to(ROOT)
        except ValueError:
            shown = self.folder.resolve()
        return f"{shown} (signoff {self.version}, inputs digest {self.digest})"

    def short(self):
        return f"run {self.digest}"

    def bench_folder(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        return folder if folder.is_dir() else None

    def figures(self, bench, corner):
        folder = self.bench_folder(bench, corner)
        if folder is None:
            return None
        text = ""
        for log in ("run.log", "post.log", "command.log"):
            if (folder / log).exists():
                text += (folder / log).read_text(errors="replace") + "\n"
        if not text:
            raise DatasheetError(f"{folder} holds no log")
        return measure.read_figures(text)

    def netlist(self, bench):
        if bench in NOT_SPICE:
            return NOT_SPICE[bench]
        if bench in SCHEMATIC_ONLY:
            return "schematic"
        if bench not in self._netlists:
            self._netlists[bench] = self._array_netlist(bench)
        return self._netlists[bench]

    def _array_netlist(self, bench):
        folder = self.folder / "spec" / bench
        if not folder.is_dir():
            return NOT_RUN
        kinds = set()
        for cells in sorted(folder.glob("*/cells.spice")):
            text = cells.read_text(errors="replace")
            if ".subckt gm_integrator " not in text:
                raise DatasheetError(f"{cells} holds no gm_integrator, so the bench's netlist is unknown")
            kinds.add("extracted" if "gm_integrator, extracted" in text else "schematic")
        if not kinds:
            raise DatasheetError(f"{folder} has no cells.spice in any corner")
        if len(kinds) > 1:
            raise DatasheetError(f"{folder}: gm_integrator is extracted in some runs and not in others")
        return "Gm3 and Gm4 extracted" if kinds == {"extracted"} else "schematic"


def read_table_status(path):
    status = {}
    if not path.exists():
        return status
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            status[cells[0]] = cells[7]
    return status


class ArrayRun:
    def __init__(self, folder):
        self.folder = folder
        path = folder / "report.json"
        self.report = json.loads(path.read_text()) if path.exists() else None
        inputs = json.dumps((self.report or {}).get("inputs", {}), sort_keys=True)
        self.digest = hashlib.sha256(inputs.encode()).hexdigest()[:12]

    def figure(self, name):
        if self.report is None:
            return None
        return self.report.get("figures", {}).get(name)

    def check(self, name):
        if self.report is None:
            return None
        return self.report.get("checks", {}).get(name)

    def extent_um(self):
        gds = self.folder / "cells" / "gm_integrator" / "flat.gds"
        if self.report is None or not gds.exists():
            return None
        try:
            import klayout.db as db
        except ImportError as error:
            raise DatasheetError(f"the array's extent needs klayout.db: {error}")
        layout = db.Layout()
        layout.read(str(gds))
        box = layout.top_cell().dbbox()
        return box.width(), box.height()


# formatting

def shown_unit(unit):
    return "MHz" if unit == "Hz" else unit


def scaled(value, unit):
    return value / 1e6 if unit == "Hz" else value


def number(value, unit=""):
    if value is None:
        return NOT_RUN
    if not math.isfinite(value):
        return str(value)
    value = scaled(value, unit)
    if value == 0:
        return "0"
    if value == int(value) and (unit == "" or abs(value) >= 1000):
        return f"{value:.0f}"
    if unit in ("", "ratio"):
        return f"{value:.4f}"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:#.4g}".rstrip(".")


def bound(value, unit):
    return f"{scaled(value, unit):g}"


def limit_text(row):
    unit = row.get("unit", "")
    low = row.get("min")
    high = row.get("max")
    if low is not None and high is not None:
        text = f"{bound(low, unit)} to {bound(high, unit)}"
    elif high is not None:
        text = f"at most {bound(high, unit)}"
    elif low is not None:
        text = f"at least {bound(low, unit)}"
    else:
        text = "none"
    if row.get("statistic"):
        text += f", {row['statistic']}"
    if row.get("corners"):
        text += " at " + ", ".join(corner.split("_")[0] for corner in row["corners"])
    if row.get("stretch"):
        text += " (stretch)"
    return text


def spice_number(text):
    try:
        value = float(text)
    except ValueError:
        return text
    if value == 0 or not math.isfinite(value):
        return text
    power = min(max(math.floor(math.log10(abs(value)) / 3 + 1e-9) * 3, -15), 0)
    prefix = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: ""}[power]
    return f"{value / 10 ** power:.4g}{prefix}"


def condition_text(condition):
    return re.sub(r"(\w+)=(\S+)", lambda match: f"{match.group(1)} = {spice_number(match.group(2))}", condition)


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for line in [header] + lines:
        for index, cell in enumerate(line):
            marker = "   * -" if index == 0 else "     -"
            out.append(f"{marker} {cell}" if cell not in (None, "") else marker)
    return "\n".join(out) + "\n"


# row table

def split_where(where):
    match = re.match(r"^([^\s,]+),?\s*(.*)$", where)
    if not match:
        raise DatasheetError(f"unreadable place '{where}' in values.csv")
    corner, rest = match.group(1), match.group(2).strip()
    sample = re.fullmatch(r"sample \d+", rest) is not None
    return corner, ("" if sample else rest), sample


def row_status(run, row):
    item = run.items.get(row["name"])
    if item is not None:
        if item["status"] == "pass":
            text = "met"
        elif item.get("pending"):
            text = "open"
        else:
            text = "missed"
    else:
        printed = run.table_status.get(row.get("about", ""), "")
        if printed.startswith("met"):
            text = "met"
        elif printed.startswith("missed"):
            text = "missed"
        elif printed.startswith("measured"):
            text = "printed"
        elif printed.startswith("not measured") or not printed:
            text = NOT_RUN
        else:
            raise DatasheetError(f"unknown status '{printed}' for row {row['name']}")
    if row.get("stretch"):
        text += " (stretch)"
    return text


def row_lines(run, corners, row):
    unit = row.get("unit", "")
    bench = row["figure"].split(".")[0]
    label = row.get("about", row["name"])
    first = label.split()[0]
    if first == first.lower() and not any(character.isdigit() for character in first):
        label = label[0].upper() + label[1:]
    label += f" (``{row['name']}``)"
    status = row_status(run, row)
    entries = run.values.get(row["name"], [])
    if not entries:
        return [[label, bench, limit_text(row), NOT_RUN, NOT_RUN, NOT_RUN, shown_unit(unit), run.netlist(bench), status]]

    groups = {}
    for where, value in entries:
        corner, condition, sample = split_where(where)
        group = groups.setdefault(condition, {"values": {}, "samples": 0})
        group["values"].setdefault(corner, []).append(value)
        group["samples"] += sample

    expected = row.get("corners") or [corner["name"] for corner in corners]
    sampled = "samples" in row
    lines = []
    for condition, group in groups.items():
        values = [value for found in group["values"].values() for value in found]
        places = ", ".join(group["values"])
        text = label
        if condition:
            text += f", {condition_text(condition)}"
        if sampled and not condition:
            text += f", {group['samples']} mismatch samples at {places}"
        elif sampled:
            text += f" at {places}"
        if group["samples"]:
            typical = ""
        else:
            found = group["values"].get(TYPICAL, [])
            typical = number(found[0], unit) if len(found) == 1 else NOT_RUN
        note = status
        missing = [] if sampled else [corner for corner in expected if corner not in group["values"]]
        if missing:
            note += ", " + NOT_RUN + " at " + ", ".join(missing)
        lines.append([text, bench, limit_text(row), number(min(values), unit), typical,
                      number(max(values), unit), shown_unit(unit), run.netlist(bench), note])
    return lines


def rows_section(run, corners, rows):
    lines = []
    for row in rows:
        lines += row_lines(run, corners, row)
    header = ["Row", "Bench", "Limit", "Min", "Typical", "Max", "Unit", "Netlist", "Status"]
    return list_table(header, lines, [30, 7, 11, 8, 8, 8, 5, 11, 12])


def corners_section(corners):
    lines = []
    for corner in corners:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap") if key in corner) or "typical"
        lines.append([f"``{corner['name']}``", corner["process"], f"{corner['vdd']:.2f} V",
                      f"{corner['temp']} C", passives])
    return list_table(["Corner", "Transistors", "Supply", "Temperature", "res_high_po, cap_mim_m3_1"], lines)


def status_section(run):
    open_items = [item for item in run.items.values() if item["status"] != "pass"]
    text = f"The run's verdict is SIGNOFF {run.verdict}."
    if not open_items:
        return text + " No row is open in it.\n"
    lines = [[f"``{item['name']}``", item.get("pending") or f"missed, not in signoff/pending: {item['text']}"]
             for item in open_items]
    return text + " The rows below failed in it, each with the reason that signoff/pending gives.\n\n" + \
        list_table(["Row", "Reason"], lines, [20, 80])


# tuning, test mode, model

def tune_codes(run, corner, problems):
    figures = run.figures("tune", corner)
    if figures is None:
        return None
    table = measure.tune_codes_from_figures(figures)
    missing = [(n3, n4) for n3 in UNITS for n4 in UNITS if (n3, n4) not in table]
    if missing:
        problems.append(f"tune at {corner} printed no f0 for {missing}")
        return None
    return table


def tuning_section(run, corners, problems):
    tables = {corner["name"]: tune_codes(run, corner["name"], problems) for corner in corners}
    lines = []
    for n3 in UNITS:
        for n4 in UNITS:
            line = [f"{n3}, {n4}", tester.thermometer(n3), tester.thermometer(n4), f"{math.sqrt(n3 * n4) / 6:.4f}"]
            for corner in corners:
                table = tables[corner["name"]]
                line.append(number(table[(n3, n4)], "Hz") if table else NOT_RUN)
            lines.append(line)
    header = ["Units n3, n4", "tune3[3:0]", "tune4[3:0]", "Ideal ratio"]
    header += [f"f0 (MHz), {corner['name']}" for corner in corners]
    return list_table(header, lines), tables


def count_section(run, corners):
    return figure_section(run, corners, "trim", [
        ("count", "Count at nominal code", None), ("k_osc", "k_osc used", ""),
        ("f_count_hz", "Count scaled to frequency", "Hz"), ("n3", "n3 chosen", None),
        ("n4", "n4 chosen", None), ("f0_nominal_hz", "AC f0 at nominal code", "Hz"),
        ("f0_trimmed_hz", "AC f0 at the chosen code", "Hz"),
        ("count_error_pct", "Count against AC f0", "%"),
    ])


def figure_section(run, corners, bench, names):
    """One line a figure of one bench, one column a corner; a corner the run left out reads as not run."""
    figures = {corner["name"]: run.figures(bench, corner["name"]) for corner in corners}
    lines = []
    for key, label, unit in names:
        line = [label, shown_unit(unit) if unit else ""]
        for corner in corners:
            found = figures[corner["name"]]
            if found is None or key not in found:
                line.append(NOT_RUN)
            elif not unit:
                line.append(f"{found[key]:g}")
            else:
                line.append(number(found[key], unit))
        lines.append(line)
    return list_table(["Figure", "Unit"] + [corner["name"] for corner in corners], lines)


def power_down_section(run, corners):
    return figure_section(run, corners, "idd", [
        ("idd_ua", "Supply current, test mode off", "uA"),
        ("idd_powerdown_ua", "Supply current in power-down", "uA"),
        ("wake_time_us", "Wake-up from pd falling", "us"),
    ])


def search_section(run, corners):
    return figure_section(run, corners, "trim", [
        ("count", "Count at nominal code", None),
        ("search_n3", "n3 searched", None),
        ("search_n4", "n4 searched", None),
        ("search_disagreements", "Codes unlike the tester procedure's", None),
        ("search_time_us", "test_en rising to code_valid", "us"),
        ("search_f0_hz", "AC f0 at the searched code", "Hz"),
        ("search_osc_f0_hz", "Test-mode frequency after the switch over the model's ratio", "Hz"),
        ("search_cm_excursion_mv", "Common-mode excursion, count_valid to the end", "mV"),
    ])


def switch_section(run, corners):
    lines = []
    for bench, label in (("switch_up", "(6, 6) to (8, 8)"), ("switch_down", "(6, 6) to (4, 4)")):
        line = [label, "mV"]
        for corner in corners:
            found = run.figures(bench, corner["name"])
            line.append(number(found["cm_excursion_mv"], "mV") if found and "cm_excursion_mv" in found
                        else NOT_RUN)
        lines.append(line)
    return list_table(["Code switch while oscillating", "Unit"] + [corner["name"] for corner in corners], lines)


def transistor_value(run, bench, key, corner):
    figures = run.figures(bench, corner)
    if figures is None:
        return None
    if bench == "trim":
        if "count" not in figures or "f0_nominal_hz" not in figures or figures["count"] <= 0:
            return None
        return figures["f0_nominal_hz"] / (figures["count"] / tester.GATE_S)
    return figures.get(key)


def model_section(run, corners):
    lines = []
    model = {corner["name"]: run.figures("model", corner["name"]) for corner in corners}
    for key, label, unit, bench, figure in MODEL_PAIRS:
        source = "Hz" if key.endswith("_hz") else ("ratio" if unit == "" else unit)
        line = [label, shown_unit(unit), "model"]
        for corner in corners:
            found = model[corner["name"]]
            line.append(number(found[key], source) if found and key in found else NOT_RUN)
        lines.append(line)
        if bench is None:
            continue
        line = ["", "", f"transistors, {bench} bench, {run.netlist(bench)}"]
        for corner in corners:
            line.append(number(transistor_value(run, bench, figure, corner["name"]), source))
        lines.append(line)
    return list_table(["Figure", "Unit", "Source"] + [corner["name"] for corner in corners], lines,
                      [28, 6, 24] + [14] * len(corners))


def supply_section(run, array):
    idd = run.figures("idd", TYPICAL)
    current = number(idd.get("idd_ua"), "uA") if idd else NOT_RUN
    area = array.figure("gm_integrator.area_um2")
    extent = array.extent_um()
    lines = [
        ["Supply current, test mode off, nominal code", f"{TYPICAL}, idd bench, {run.netlist('idd')}", current, "uA"],
        ["Area of gm_integrator (Gm3 or Gm4)", "gm_integrator run, drawn", number(area, "um2"), "um2"],
        ["Extent of gm_integrator, width by height", "gm_integrator run, drawn",
         f"{extent[0]:.1f} by {extent[1]:.1f}" if extent else NOT_RUN, "um"],
    ]
    for check in ("drc", "lvs"):
        found = array.check(check)
        text = NOT_RUN if found is None else "; ".join(f"{item['status']}, {item['text']}" for item in found["items"])
        lines.append([f"{check.upper()} of gm_integrator", "gm_integrator run, drawn", text, ""])
    ratio = array.figure("spec.gm_ratio")
    lines.append(["gm at eight units over four, worst corner", "gm_integrator run, extracted",
                  number(ratio, "ratio") if ratio is not None else NOT_RUN, ""])
    verdict = array.report.get("verdict", "unknown") if array.report else NOT_RUN
    text = list_table(["Figure", "Source", "Value", "Unit"], lines, [36, 30, 24, 10])
    if array.report is None:
        return text + f"\nThe gm_integrator run in {array_name(array)} is missing.\n"
    return text + (f"\nThe gm_integrator run is {array_name(array)} (inputs digest {array.digest}), "
                   f"verdict SIGNOFF {verdict}.\n")


def array_name(array):
    try:
        return str(array.folder.resolve().relative_to(ROOT))
    except ValueError:
        return str(array.folder.resolve())


# plots

def footer(figure, run, netlist):
    figure.text(0.99, 0.01, f"{run.short()}, {netlist}", ha="right", va="bottom", fontsize=6, color="0.4")


def plot_response(run, corners, out, problems):
    figure, axis = plt.subplots(figsize=(5.2, 3.2))
    drawn = 0
    for corner in corners:
        folder = run.bench_folder("ac", corner["name"])
        path = folder / "ac_response.txt" if folder else None
        if path is None or not path.exists():
            problems.append(f"ac_response.txt is missing at {corner['name']}")
            continue
        data = measure.read_columns(path, 1)
        axis.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), linewidth=1.0, label=corner["name"])
        drawn += 1
    if not drawn:
        plt.close(figure)
        return None
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-40, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("bandpass response, nominal code", fontsize=9)
    footer(figure, run, run.netlist("ac"))
    return save(figure, out / "ac_response.png")


def plot_tuning(run, corners, tables, out):
    figure, axis = plt.subplots(figsize=(5.2, 3.2))
    drawn = 0
    for corner in corners:
        table = tables[corner["name"]]
        if not table:
            continue
        codes = sorted(table, key=lambda code: (code[0] * code[1], code))
        ratio = [math.sqrt(n3 * n4) / 6 for n3, n4 in codes]
        axis.plot(ratio, [table[code] / 1e6 for code in codes], "o", markersize=3, label=corner["name"])
        drawn += 1
    if not drawn:
        plt.close(figure)
        return None
    axis.axhline(tester.TARGET_HZ / 1e6, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xlabel("ideal ratio sqrt(n3 n4) / 6")
    axis.set_ylabel("f0 (MHz)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("f0 at the 25 codes", fontsize=9)
    footer(figure, run, run.netlist("tune"))
    return save(figure, out / "tuning.png")


def plot_noise(run, out, problems):
    folder = run.bench_folder("noise", TYPICAL)
    path = folder / "noise_density.txt" if folder else None
    if path is None or not path.exists():
        problems.append(f"noise_density.txt is missing at {TYPICAL}")
        return None
    data = measure.read_columns(path, 1)
    total = (run.figures("noise", TYPICAL) or {}).get("vn_out_uvrms")
    figure, axis = plt.subplots(figsize=(5.2, 3.2))
    axis.loglog(data[:, 0], data[:, 1] * 1e9, linewidth=1.0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.grid(True, which="both", alpha=0.3)
    title = f"differential output noise, nominal code, {TYPICAL}"
    if total is not None:
        title += f"\n{total:.1f} uV rms from 100 kHz to 10 MHz"
    axis.set_title(title, fontsize=9)
    footer(figure, run, run.netlist("noise"))
    return save(figure, out / "noise_density.png")


def plot_startup(run, out, problems):
    folder = run.bench_folder("osc", TYPICAL)
    paths = [folder / name for name in ("osc_node1.txt", "osc_comp.txt")] if folder else []
    if not paths or not all(path.exists() for path in paths):
        problems.append(f"osc_node1.txt or osc_comp.txt is missing at {TYPICAL}")
        return None
    node = measure.read_columns(paths[0], 1)
    comp = measure.read_columns(paths[1], 1)
    enable = (run.figures("osc", TYPICAL) or {}).get("t_enable")
    figure, axes = plt.subplots(2, 1, figsize=(5.2, 3.6), sharex=True)
    axes[0].plot(node[:, 0] * 1e6, node[:, 1] * 1e3, linewidth=0.6)
    axes[0].set_ylabel("node 1 (mV)")
    axes[1].plot(comp[:, 0] * 1e6, comp[:, 1], linewidth=0.6)
    axes[1].set_ylabel("comp (V)")
    axes[1].set_xlabel("time (us)")
    if enable is not None:
        for axis in axes:
            axis.axvline(enable * 1e6, color="0.5", linewidth=0.8, linestyle="--")
    axes[0].set_title(f"test-mode start-up, {TYPICAL}, test_en at the dashed line", fontsize=9)
    footer(figure, run, run.netlist("osc"))
    return save(figure, out / "osc_startup.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def figure_block(path, caption):
    if path is None:
        return f"{caption} The plot was not made, because the run holds no data for it.\n"
    return f".. figure:: {path.name}\n   :alt: {path.stem.replace('_', ' ')}\n\n   {caption}\n"


# output

def section(name, body):
    return f".. begin {name}\n\n{body.rstrip()}\n\n.. end {name}\n"


def generate(run, array, out):
    corners, rows = read_configuration(CONFIG)
    problems = []
    for path in ("ac_response.png", "tuning.png", "noise_density.png", "osc_startup.png"):
        (out / path).unlink(missing_ok=True)

    tuning, tables = tuning_section(run, corners, problems)
    response = plot_response(run, corners, out, problems)
    tuning_plot = plot_tuning(run, corners, tables, out)
    noise = plot_noise(run, out, problems)
    startup = plot_startup(run, out, problems)
    where = f"run {run.digest}"

    parts = [
        f".. Generated by doc/datasheet.py from the sign-off run in {run.name()}. "
        "Edit the generator, not this file.\n",
        section("run", f"Every figure in this manual comes from the sign-off run in {run.name()}, "
                "made by ``signoff run signoff/orcbiquad.toml``, unless its own caption names another.\n"),
        section("corners", corners_section(corners)),
        section("rows", rows_section(run, corners, rows)),
        section("status", status_section(run)),
        section("codes", tuning),
        section("tuneplot", figure_block(tuning_plot, f"Centre frequency at the 25 codes at each corner "
                                           f"({where}, tune bench, {run.netlist('tune')}).")),
        section("response", figure_block(response, f"Differential response at nominal code at each corner "
                                         f"({where}, ac bench, {run.netlist('ac')}).")),
        section("noise", figure_block(noise, f"Differential output noise density at nominal code at {TYPICAL}, "
                                      f"from .noise ({where}, noise bench, {run.netlist('noise')}).")),
        section("count", count_section(run, corners)),
        section("startup", figure_block(startup, f"Node 1 and the comparator output through test-mode entry "
                                        f"at {TYPICAL} ({where}, osc bench, {run.netlist('osc')}).")),
        section("powerdown", power_down_section(run, corners)),
        section("search", search_section(run, corners)),
        section("switch", switch_section(run, corners)),
        section("model", model_section(run, corners)),
        section("supply", supply_section(run, array)),
    ]
    (out / "datasheet_tables.rst").write_text("\n".join(parts))
    return problems


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py",
                                     description="datasheet tables and plots from a sign-off run")
    parser.add_argument("run", nargs="?", default="build/signoff/orcbiquad", type=Path, help="sign-off run folder")
    parser.add_argument("--array", type=Path, help="gm_integrator run, by default beside RUN")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the tables and plots")
    arguments = parser.parse_args(argv)

    array_folder = arguments.array or arguments.run.parent / "gm_integrator"
    try:
        problems = generate(Run(arguments.run), ArrayRun(array_folder), arguments.out)
    except (DatasheetError, measure.MeasureError, tester.TesterError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    for path in sorted(arguments.out.glob("*.png")):
        print(f"{path.name}: {path.stat().st_size // 1024} kB")
    for problem in problems:
        print(f"datasheet: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
