"""The main job: three frames of the full column at typical, their figures and a plot.

    python3 -m choral.column_frame [--config signoff/choral.toml] [--plot doc/plots/column_frame.png]

Runs the column bench at tt with `signoff sim` (extracted tile, column blocks on their
schematics), prints what it printed, and draws OUT, INT and X of the selected row over the
three frames, each of which starts from power-down.
"""

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .column import ANODE, FRAMES, INT, OUT  # noqa: E402
from .phases import Frame  # noqa: E402
from .waveform import WaveformError, read  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/choral.toml")
    parser.add_argument("--plot", default="doc/plots/column_frame.png")
    parser.add_argument("--reuse", action="store_true", help="plot the last run's tables without simulating")
    options = parser.parse_args(argv)

    if not options.reuse:
        result = subprocess.run(["signoff", "sim", options.config, "column", "--corner", "tt"], cwd=ROOT)
        if result.returncode != 0:
            return result.returncode
    runs = sorted((ROOT / "build" / "signoff").glob("*column*/**/tt"), key=lambda path: path.stat().st_mtime)
    if not runs:
        print("column_frame: the column bench left no run at tt", file=sys.stderr)
        return 1
    try:
        tables = [read(runs[-1] / name / "column.dat", ["time", OUT, ANODE, INT]) for name, *_ in FRAMES]
    except WaveformError as error:
        print(f"column_frame: {error}", file=sys.stderr)
        return 1

    length = Frame().length * 1e6
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for index, table in enumerate(tables):
        microseconds = table["time"] * 1e6 + index * length
        labels = ("INT", "X", "OUT") if index == 0 else (None, None, None)
        axes.plot(microseconds, table[INT], color="tab:red", linewidth=1, label=labels[0])
        axes.plot(microseconds, table[ANODE], color="tab:orange", linewidth=1, label=labels[1])
        axes.plot(microseconds, table[OUT], color="tab:blue", linewidth=1, label=labels[2])
    axes.set_xlim(0, 3 * length)
    axes.set_ylim(0, 1.6)
    axes.set_xlabel("Time (us), three runs side by side")
    axes.set_ylabel("V")
    axes.grid(color="0.85", linewidth=0.5)
    axes.legend(loc="upper right", fontsize=8, ncol=3)
    figure.tight_layout()
    figure.savefig(ROOT / options.plot)
    plt.close(figure)
    print(f"plot: {options.plot} (extracted tile, tt, from {runs[-1].relative_to(ROOT)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
