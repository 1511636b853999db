"""Plots for the datasheet, from the waveforms of a sign-off run at tt_027C_1v80.

Usage: python3 doc/plots.py BUILD  (BUILD holds spec/ac, spec/osc and spec/tune)
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from orcbiquad import measure  # noqa: E402

CORNER = "tt_027C_1v80"


def response(build, out):
    data = np.loadtxt(build / "spec" / "ac" / CORNER / "ac_response.txt")
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.semilogx(data[:, 0], 20 * np.log10(data[:, 1]))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-40, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title("bandpass response, nominal code, Gm3 and Gm4 extracted")
    figure.tight_layout()
    figure.savefig(out / "ac_response.png", dpi=80)


def oscillation(build, out):
    folder = build / "spec" / "osc" / CORNER
    node = np.loadtxt(folder / "osc_node1.txt")
    comp = np.loadtxt(folder / "osc_comp.txt")
    figure, axes = plt.subplots(2, 1, figsize=(5, 3.6), sharex=True)
    axes[0].plot(node[:, 0] * 1e6, node[:, 1] * 1e3, linewidth=0.7)
    axes[0].set_ylabel("node 1 (mV)")
    axes[1].plot(comp[:, 0] * 1e6, comp[:, 1], linewidth=0.7)
    axes[1].set_ylabel("comp (V)")
    axes[1].set_xlabel("time (us), test_en at 2.3 us")
    axes[0].set_title("test-mode start-up, Gm3 and Gm4 extracted")
    figure.tight_layout()
    figure.savefig(out / "osc_startup.png", dpi=80)


def tuning(build, out):
    log = (build / "spec" / "tune" / CORNER / "run.log").read_text()
    table = measure.tune_codes_from_figures(measure.read_figures(log))
    grid = np.array([[table[(n3, n4)] / 1e6 for n4 in range(4, 9)] for n3 in range(4, 9)])
    figure, axis = plt.subplots(figsize=(4.2, 3.4))
    image = axis.imshow(grid, origin="lower", extent=(3.5, 8.5, 3.5, 8.5), cmap="viridis")
    for n3 in range(4, 9):
        for n4 in range(4, 9):
            axis.text(n4, n3, f"{grid[n3 - 4, n4 - 4]:.2f}", ha="center", va="center", fontsize=7, color="w")
    axis.set_xlabel("units in Gm4")
    axis.set_ylabel("units in Gm3")
    axis.set_title("f0 (MHz) at each code, Gm3 and Gm4 extracted")
    figure.colorbar(image, ax=axis)
    figure.tight_layout()
    figure.savefig(out / "tuning.png", dpi=80)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    build = Path(argv[1])
    out = ROOT / "doc"
    response(build, out)
    oscillation(build, out)
    tuning(build, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
