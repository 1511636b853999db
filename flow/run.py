#!/usr/bin/env python3
"""Flow bench: the stock OpenROAD flow on orcbiquad_ctrl, sky130hd, slow and fast corners.

Prints setup_slack_ns, hold_slack_ns (worst of both corners) and route_violations.
Exits non-zero when the flow fails or a figure can't be read from its reports.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
CORES = "2"


class FlowError(RuntimeError):
    pass


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=flow_home, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"flow failed with exit code {result.returncode}, see {work / 'flow.log'}")


def corner_slacks(reports):
    text = (reports / "6_corner_slack.rpt").read_text()
    slacks = {}
    for corner, setup, hold in re.findall(r"^(\w+) setup (-?[\d.]+) hold (-?[\d.]+)$", text, flags=re.M):
        slacks[corner] = (float(setup), float(hold))
    if sorted(slacks) != sorted(CORNERS):
        raise FlowError(f"corner slack report holds {sorted(slacks)}, not {sorted(CORNERS)}")
    return slacks


def metric(path, key):
    metrics = json.loads(path.read_text())
    if key not in metrics:
        raise FlowError(f"{key} missing from {path.name}")
    return metrics[key]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stale, ignore_errors=True)
    run_flow(work)

    tail = Path("sky130hd") / "orcbiquad_ctrl" / "base"
    slacks = corner_slacks(work / "reports" / tail)
    violations = int(metric(work / "logs" / tail / "5_2_route.json", "detailedroute__route__drc_errors"))
    area = float(metric(work / "logs" / tail / "6_report.json", "finish__design__instance__area"))

    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.3f}")
    print(f"route_violations = {violations}")
    print(f"cell_area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
