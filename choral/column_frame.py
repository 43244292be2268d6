"""The main job: three frames of the full column at typical, their figures and a plot.

    python3 -m choral.column_frame [--config signoff/choral.toml] [--plot doc/plots/column_frame.png]

Runs the column bench at tt with `signoff sim` (schematic), prints what it printed, and draws
OUT, INT and X of the selected row over the three frames.
"""

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .phases import Frame  # noqa: E402
from .waveform import WaveformError, read  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
ANODE = "v(x63)"
INT = "v(xcolumn.xtile31.xpixel_10_int)"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/choral.toml")
    parser.add_argument("--plot", default="doc/plots/column_frame.png")
    parser.add_argument("--reuse", action="store_true", help="plot the last run's table without simulating")
    options = parser.parse_args(argv)

    if not options.reuse:
        result = subprocess.run(["signoff", "sim", options.config, "column", "--corner", "tt"], cwd=ROOT)
        if result.returncode != 0:
            return result.returncode
    tables = sorted((ROOT / "build" / "signoff").glob("*column*/**/column.dat"),
                    key=lambda path: path.stat().st_mtime)
    if not tables:
        print("column_frame: the column bench wrote no column.dat", file=sys.stderr)
        return 1
    try:
        table = read(tables[-1], ["time", "v(out)", ANODE, INT])
    except WaveformError as error:
        print(f"column_frame: {error}", file=sys.stderr)
        return 1

    microseconds = table["time"] * 1e6
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(microseconds, table[INT], color="tab:red", linewidth=1, label="INT")
    axes.plot(microseconds, table[ANODE], color="tab:orange", linewidth=1, label="X")
    axes.plot(microseconds, table["v(out)"], color="tab:blue", linewidth=1, label="OUT")
    axes.set_xlim(0, 3 * Frame().length * 1e6)
    axes.set_ylim(0, 1.6)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("V")
    axes.grid(color="0.85", linewidth=0.5)
    axes.legend(loc="upper right", fontsize=8, ncol=3)
    figure.tight_layout()
    figure.savefig(ROOT / options.plot)
    plt.close(figure)
    print(f"plot: {options.plot} (schematic, tt, from {tables[-1].relative_to(ROOT)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
