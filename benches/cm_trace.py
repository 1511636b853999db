"""Common-mode error per millivolt of threshold offset, device by device.

Run by sign-off as a block bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
A copy of the netlist gets a zero-volt source in series with the gate of each traced
device. Each source is raised to 1 mV in turn, and the shift of both integrating nodes'
common modes is printed as sens_<node>_<instance>_<device> in mV per mV.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from orcbiquad import measure  # noqa: E402

# one instance of each block that can move a common mode
TRACED = {
    "cmfb": ["xdut.xcm1", "xdut.xcm2"],
    "vbp_servo": ["xdut.xbias.xservo"],
    "gm_unit": ["xdut.xgm1a", "xdut.xgm3.xu0"],
}
DEVICE = re.compile(r"^(x\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_01v8\S*)(.*)$")
STEP_V = 1e-3


def traced_netlist(text):
    """The netlist with a source named vos_<device> in series with each traced gate.

    A block defined twice (a schematic listed for two cells) is traced in both copies,
    and ngspice keeps the first."""
    lines, names, block = [], {}, None
    for line in text.splitlines():
        start = re.match(r"\.subckt (\S+)", line, flags=re.I)
        if start:
            block = start.group(1)
        elif re.match(r"\.ends", line, flags=re.I):
            block = None
        device = DEVICE.match(line)
        if block in TRACED and device:
            name, drain, gate, source, bulk, model, rest = device.groups()
            lines.append(f"vos_{name} {gate} gate_{name} 0")
            lines.append(f"{name} {drain} gate_{name} {source} {bulk} {model}{rest}")
            if name not in names.setdefault(block, []):
                names[block].append(name)
            continue
        lines.append(line)
    return "\n".join(lines) + "\n", names


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist, names = traced_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    if set(names) != set(TRACED):
        raise measure.MeasureError(f"traced blocks missing from the netlist: {set(TRACED) - set(names)}")
    (folder / "traced.spice").write_text(netlist)

    body = (ROOT / "benches" / "ac.sp").read_text().split("\n", 1)[1].split(".control")[0]
    body = re.sub(r"^\.include \.\./", f".include {ROOT}/", body, flags=re.M)
    body = re.sub(r"^\.save .*$", "", body, flags=re.M)
    control = ["set num_threads=1", "op",
               "let node1 = (v(outp)+v(outn))/2 - v(vcm)",
               "let node2 = (v(xdut.v2p)+v(xdut.v2n))/2 - v(vcm)",
               'set base1 = "$&node1"', 'set base2 = "$&node2"',
               'echo "node1_static_mv = $&node1"', 'echo "node2_static_mv = $&node2"']
    for block, instances in TRACED.items():
        for instance in instances:
            for name in names[block]:
                source = f"v.{instance}.vos_{name}"
                label = f"{instance.replace('xdut.', '').replace('.', '_')}_{name}"
                control += [f"alter {source} dc = {STEP_V}", "op",
                            f"let shift1 = ((v(outp)+v(outn))/2 - v(vcm) - $base1)/{STEP_V}",
                            f"let shift2 = ((v(xdut.v2p)+v(xdut.v2n))/2 - v(vcm) - $base2)/{STEP_V}",
                            f'echo "sens_node1_{label} = $&shift1"',
                            f'echo "sens_node2_{label} = $&shift2"',
                            f"alter {source} dc = 0"]
    text = (f"common-mode trace\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {folder / 'traced.spice'}\n{body}\n.control\n" + "\n".join(control)
            + "\n.endc\n.end\n")
    (folder / "trace.sp").write_text(text)

    result = subprocess.run(["ngspice", "-b", "trace.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "trace.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|Transient op started", log, flags=re.M | re.I):
        raise measure.MeasureError("ngspice failed or fell back to a transient operating point, see trace.log")
    figures = measure.read_figures(log)
    expected = 2 + 2 * sum(len(TRACED[block]) * len(names[block]) for block in TRACED)
    if len(figures) != expected:
        raise measure.MeasureError(f"trace printed {len(figures)} figures, expected {expected}")
    for name, value in figures.items():
        if name.endswith("static_mv"):
            value *= 1e3
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"cm_trace: {error}", file=sys.stderr)
        sys.exit(1)
