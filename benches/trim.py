"""Trim bench: count at nominal code in test mode, code choice, AC at both codes, and the
code that the logic searched and applied in the same run.

Run by sign-off once per corner, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from orcbiquad import measure, tester  # noqa: E402

NOMINAL = tester.NOMINAL


def deck(template, title, extra=""):
    """A bench deck with sign-off's header and netlist and absolute include paths."""
    body = (ROOT / "benches" / template).read_text().split("\n", 1)[1]
    body = re.sub(r"^\.include harness/", f".include {ROOT}/benches/harness/", body, flags=re.M)
    body = re.sub(r"^\.include \.\./", f".include {ROOT}/", body, flags=re.M)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"{title}\n.include {header}\n.include {netlist}\n{extra}{body}"


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|fatal", log, flags=re.M | re.I):
        raise measure.MeasureError(f"ngspice failed in {name}, see {name}.log")
    return measure.read_figures(log)


def ac_f0(folder, n3, n4):
    figures = simulate(folder, f"ac_{n3}_{n4}", deck("trim_ac.sp", f"trim ac {n3} {n4}",
                                                     f".param n3={n3} n4={n4}\n"))
    if "f0_hz" not in figures:
        raise measure.MeasureError(f"no f0 at unit counts {n3}, {n4}")
    return figures["f0_hz"]


def searched_code(figures):
    """Unit counts from the logic's search outputs, and whether both are thermometer codes."""
    code = []
    thermometer = True
    for array in (3, 4):
        bits = [int(figures[f"search{array}_{bit}"]) for bit in range(4)]
        ones = sum(bits)
        thermometer = thermometer and bits == [1] * ones + [0] * (4 - ones)
        code.append(4 + ones)
    return tuple(code), thermometer


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    counted = simulate(folder, "count", deck("trim_count.sp", "trim count at nominal code"))
    for name in ("count", "count_valid", "osc_fail"):
        if name not in counted:
            raise measure.MeasureError(f"the count run printed no {name}")
    if counted["count_valid"] != 1 or counted["osc_fail"] != 0:
        raise measure.MeasureError(f"no valid count: count_valid {counted['count_valid']:g}, "
                                   f"osc_fail {counted['osc_fail']:g}")

    frequency = tester.f0_from_count(counted["count"], NOMINAL)
    n3, n4, predicted = tester.choose_code(frequency)
    f0_nominal = ac_f0(folder, *NOMINAL)
    f0_trimmed = f0_nominal if (n3, n4) == NOMINAL else ac_f0(folder, n3, n4)

    print(f"count = {counted['count']:g}")
    print(f"k_osc = {tester.K_OSC:g}")
    print(f"f_count_hz = {frequency:.6g}")
    print(f"n3 = {n3}")
    print(f"n4 = {n4}")
    print(f"f0_nominal_hz = {f0_nominal:.6g}")
    print(f"f0_trimmed_hz = {f0_trimmed:.6g}")
    print(f"count_error_pct = {abs(frequency - f0_nominal) / f0_nominal * 100:.4g}")

    # the logic's own choice, applied in the same run
    if counted.get("code_valid") != 1:
        raise measure.MeasureError("the logic raised no code_valid after the count")
    for name in ("search_sel", "search_time_us", "f_search_osc_hz", "search_cm_excursion_mv"):
        if name not in counted:
            raise measure.MeasureError(f"the count run printed no {name}")
    searched, thermometer = searched_code(counted)
    known = {NOMINAL: f0_nominal, (n3, n4): f0_trimmed}
    search_f0 = known[searched] if searched in known else ac_f0(folder, *searched)
    search_osc_f0 = counted["f_search_osc_hz"] / tester.RATIO[searched]

    # a searched code that is not a thermometer code, or is not applied, disagrees
    disagreements = int(searched != (n3, n4) or not thermometer or counted["search_sel"] != 1)

    print(f"search_n3 = {searched[0]}")
    print(f"search_n4 = {searched[1]}")
    print(f"search_disagreements = {disagreements}")
    print(f"search_f0_hz = {search_f0:.6g}")
    print(f"search_osc_hz = {counted['f_search_osc_hz']:.6g}")
    print(f"search_osc_f0_hz = {search_osc_f0:.6g}")
    print(f"search_cm_excursion_mv = {counted['search_cm_excursion_mv']:.4g}")
    print(f"search_time_us = {counted['search_time_us']:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, tester.TesterError, KeyError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
