"""Logic bench: the self-checking testbench, the reset test and the search's choice
for every count, orcbiquad_ctrl in Icarus.

Prints failures and unknown_outputs, and choice_disagreements, which failures
includes. Exits non-zero when a simulation cannot run or prints no verdict.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from orcbiquad import tester  # noqa: E402

RTL = [ROOT / "rtl" / name for name in ("orcbiquad_sync.sv", "orcbiquad_search_choice.sv", "orcbiquad_ctrl.sv")]
INCLUDE = ROOT / "rtl"
TESTBENCH = ROOT / "rtl" / "tb" / "orcbiquad_ctrl_tb.sv"
RESET_TEST = ROOT / "rtl" / "tb" / "orcbiquad_ctrl_reset_tb.sv"
CHOICE_TEST = ROOT / "rtl" / "tb" / "orcbiquad_search_choice_tb.sv"
THERMOMETER = {"0000": 4, "0001": 5, "0011": 6, "0111": 7, "1111": 8}


class LogicError(RuntimeError):
    pass


def simulate(folder, bench, plusargs=()):
    image = folder / f"{bench.stem}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(INCLUDE), "-o", str(image),
                               *map(str, RTL), str(bench)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {bench.name}: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    (folder / f"{bench.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp failed on {bench.name}")
    return result.stdout


def figure(text, name, bench):
    found = re.findall(rf"^{name} = (\d+)$", text, flags=re.M)
    if len(found) != 1:
        raise LogicError(f"{bench.name} gave no single '{name} = N' line")
    return int(found[0])


def table_entry(count):
    """{found, ones of search3, ones of search4} as the testbench's model reads it."""
    code = tester.search_code(count)
    if code is None:
        return 0
    return 1 << 6 | (code[0] - 4) << 3 | (code[1] - 4)


def write_table(path):
    path.write_text("".join(f"{table_entry(count):02x}\n" for count in range(tester.COUNT_MAX + 1)))


def choice_disagreements(folder):
    text = simulate(folder, CHOICE_TEST)
    rows = re.findall(r"^choice (\d+) ([01]) ([01]{4}) ([01]{4})$", text, flags=re.M)
    if figure(text, "choices", CHOICE_TEST) != tester.COUNT_MAX + 1 or len(rows) != tester.COUNT_MAX + 1:
        raise LogicError(f"{CHOICE_TEST.name} did not print every count")
    disagreements = 0
    for count, found, code3, code4 in rows:
        count = int(count)
        logic = (THERMOMETER.get(code3), THERMOMETER.get(code4)) if found == "1" else None
        if logic != tester.search_code(count):
            disagreements += 1
            if disagreements <= 20:
                print(f"count {count}: logic {found} {code3} {code4}, tester {tester.search_code(count)}",
                      file=sys.stderr)
    return disagreements


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "search_codes.mem"
    write_table(table)

    text = simulate(folder, TESTBENCH, [f"+search_codes={table}"])
    testbench_failures = figure(text, "failures", TESTBENCH)
    disagreements = choice_disagreements(folder)
    unknown = figure(simulate(folder, RESET_TEST), "unknown_outputs", RESET_TEST)

    print(f"testbench_failures = {testbench_failures}")
    print(f"choice_disagreements = {disagreements}")
    print(f"failures = {testbench_failures + disagreements}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicError, OSError, tester.TesterError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
