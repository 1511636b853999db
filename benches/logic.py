"""Logic bench: the self-checking testbench and the reset test of orcbiquad_ctrl in Icarus.

Prints failures and unknown_outputs. Exits non-zero when a simulation cannot run or
prints no verdict.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "orcbiquad_sync.sv", ROOT / "rtl" / "orcbiquad_ctrl.sv"]
BENCHES = {
    "failures": ROOT / "rtl" / "tb" / "orcbiquad_ctrl_tb.sv",
    "unknown_outputs": ROOT / "rtl" / "tb" / "orcbiquad_ctrl_reset_tb.sv",
}


class LogicError(RuntimeError):
    pass


def run(folder, figure, bench):
    image = folder / f"{bench.stem}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, RTL), str(bench)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {bench.name}: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / f"{bench.stem}.log").write_text(result.stdout + result.stderr)
    found = re.findall(rf"^{figure} = (\d+)$", result.stdout, flags=re.M)
    if result.returncode != 0 or len(found) != 1:
        raise LogicError(f"{bench.name} gave no single '{figure} = N' line")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for figure, bench in BENCHES.items():
        print(f"{figure} = {run(folder, figure, bench)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
