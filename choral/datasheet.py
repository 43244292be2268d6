"""Plots of the datasheet drawn from the last sign-off run and the crossing record.

    python3 -m choral.datasheet [--run build/signoff/choral] [--crossings doc/crossings.rst]

Draws the buffer's loop gain at tt (buffer bench, middle of the held range) and the trim code
searched at 1.8 V, 27 C on each corner's and each crossing's process. A run or record that is
missing fails; nothing is drawn from an older run without saying which one it was.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")


class RecordError(RuntimeError):
    """A run or record the plots need that is missing or cannot be read."""


# READERS

def loop_gain(path):
    """Frequency, loop gain in dB and loop phase in degrees from the buffer bench's table."""
    try:
        columns = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None
    if columns.shape[1] != 4 or len(columns) < 10:
        raise RecordError(f"{path}: expected frequency, gain, frequency, phase columns")
    return columns[:, 0], columns[:, 1], columns[:, 3]


def printed_code(log):
    """The code that the trim bench printed in its log."""
    try:
        found = re.findall(r"(?m)^code = (\d+)$", Path(log).read_text(errors="replace"))
    except OSError as error:
        raise RecordError(str(error)) from None
    if len(found) != 1:
        raise RecordError(f"{log}: {len(found)} printed codes, not one")
    return int(found[0])


def crossing_codes(record):
    """{crossing: code} from the trim table of the crossing record; a crossing with no code is left out."""
    try:
        text = Path(record).read_text()
    except OSError as error:
        raise RecordError(str(error)) from None
    names = re.findall(r"(?m)^   \* - (\w+)\n     - \w+, [0-9.]+ V", text)
    trim = text.split("\ntrim\n----", 1)
    if not names or len(trim) != 2:
        raise RecordError(f"{record}: no crossing list or no trim table")
    rows = re.search(r"(?m)^   \* - code\n((?:     -.*\n)+)", trim[1])
    if not rows:
        raise RecordError(f"{record}: no code row in the trim table")
    cells = [cell.strip()[1:].strip() for cell in rows.group(1).splitlines()]
    if len(cells) != len(names):
        raise RecordError(f"{record}: {len(cells)} codes for {len(names)} crossings")
    return {name: int(float(cell)) for name, cell in zip(names, cells) if cell}


# PLOTS

def draw_loop_gain(frequency, gain, phase, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.0), dpi=100, sharex=True)
    upper.semilogx(frequency, gain, color="tab:blue", linewidth=1)
    upper.axhline(0, color="0.5", linewidth=0.5)
    upper.set_ylabel("Loop gain (dB)")
    lower.semilogx(frequency, phase, color="tab:red", linewidth=1)
    lower.axhline(-180, color="0.5", linewidth=0.5)
    lower.set_ylabel("Phase (deg)")
    lower.set_xlabel("Frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(color="0.85", linewidth=0.5)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def draw_codes(codes, out):
    figure, axes = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    names = list(codes)
    axes.bar(range(len(names)), [codes[name] for name in names], color="tab:blue")
    axes.axhline(0.5, color="tab:red", linewidth=0.8)
    axes.axhline(14.5, color="tab:red", linewidth=0.8)
    axes.set_xticks(range(len(names)), names, rotation=30, ha="right", fontsize=8)
    axes.set_ylim(0, 15)
    axes.set_ylabel("Trim code")
    axes.grid(axis="y", color="0.85", linewidth=0.5)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/choral")
    parser.add_argument("--crossings", default="doc/crossings.rst")
    parser.add_argument("--plots", default="doc/plots")
    options = parser.parse_args(argv)
    run = ROOT / options.run
    plots = ROOT / options.plots
    try:
        draw_loop_gain(*loop_gain(run / "spec" / "buffer" / "tt" / "buffer_loop.dat"), plots / "buffer_loop.png")
        codes = {corner: printed_code(run / "spec" / "trim" / corner / "command.log") for corner in CORNERS}
        codes.update(crossing_codes(ROOT / options.crossings))
        draw_codes(codes, plots / "trim_codes.png")
    except RecordError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"plots: buffer_loop.png and trim_codes.png from {options.run} and {options.crossings}")
    print("codes: " + ", ".join(f"{name} {code}" for name, code in codes.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
