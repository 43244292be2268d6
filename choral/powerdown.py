"""Power-down current of the full column, as a command bench that takes a full-column slot.

    python3 -m choral.powerdown bench
        runs benches/powerdown.sp on the corner's models and cells in one of the full-column
        slots (choral/full_column.py), then takes its figures as the plain deck's post does

The deck simulates the full column, so it waits for a slot like the frame bench's frames; run
beside them as a plain deck it once took CI out of memory.
"""

import os
import sys
from pathlib import Path

from . import full_column, measure, post
from .command import bench_main, print_figures
from .waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "powerdown.sp"


class PowerdownError(RuntimeError):
    """A deck that cannot be turned into a run."""


def deck_text(header, netlist, deck=DECK):
    """The plain deck with the corner's header and cells after its title, and $ROOT filled in."""
    lines = Path(deck).read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise PowerdownError(f"{deck} has no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def bench(_options):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("powerdown bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    run_folder = Path(folder) / "powerdown"
    try:
        full_column.run(run_folder, deck_text(header, netlist))
        figures = post.powerdown(run_folder)
    except (PowerdownError, full_column.FullColumnError, WaveformError, measure.MeasureError) as error:
        print(f"powerdown bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def main(argv=None):
    return bench_main(__doc__, bench, argv)


if __name__ == "__main__":
    sys.exit(main())
