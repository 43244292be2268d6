"""The main job: three frames of the full column at typical, their figures and a plot.

    python3 -m choral.column_frame [--config signoff/choral.toml] [--plot doc/plots/column_frame.png]

Runs the column bench at tt with `signoff sim` (schematic), prints what it printed, and draws
OUT, INT and X of the selected row over the three frames.
"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from .phases import Frame
from .plot import line_plot
from .waveform import WaveformError, read

ROOT = Path(__file__).resolve().parent.parent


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
        table = read(tables[-1], ["time", "v(out)", "v(x63)", "v(xcolumn.xpixel63.int)"])
    except WaveformError as error:
        print(f"column_frame: {error}", file=sys.stderr)
        return 1

    microseconds = table["time"] * 1e6
    length = 3 * Frame().length * 1e6
    line_plot(ROOT / options.plot, [
        (microseconds, table["v(xcolumn.xpixel63.int)"], "red", "INT"),
        (microseconds, table["v(x63)"], "orange", "X"),
        (microseconds, table["v(out)"], "blue", "OUT"),
    ], (0, length), (0, 1.6), np.arange(0, length + 1, 50), np.arange(0, 1.61, 0.2), "TIME (US)", "V")
    print(f"plot: {options.plot} (schematic, tt, from {tables[-1].relative_to(ROOT)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
