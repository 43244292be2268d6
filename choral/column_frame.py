"""The main job: whole frames of the full column at typical with the sequencer in the loop, and a plot.

    python3 -m choral.column_frame [--config signoff/choral.toml] [--plot build/frame/frame.png]

Runs the frame bench at tt with `signoff sim` (the trim search on the short column, then three
frames of the full column with the extracted tile, the column blocks on their schematics and the
sequencer in d_cosim), prints a line as each frame starts and ends and then what the bench
printed, and draws the frame with the full beam after a dark memorize: OUT and INT of the selected
row above, the sequencer's outputs below. The bench's tables stay in its run folder under
build/signoff.
"""

import argparse
import subprocess
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .frame import OUT, SAVED  # noqa: E402
from .full_column import INT  # noqa: E402
from .waveform import WaveformError, read  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN_LOG = ROOT / "build" / "signoff" / "choral.sim.frame" / "spec" / "frame" / "tt" / "command.log"
LOGIC_TRACES = (("v(pd)", "PD"), ("v(ph_samp)", "SAMP"), ("v(beam)", "BEAM"), ("v(busy)", "BUSY"),
                ("v(valid)", "VALID"))


def progress_lines(text):
    """The complete lines of a bench log that tell a full-column run's start or end."""
    lines = text.split("\n")[:-1]
    return [line for line in lines if line.endswith(": started") or ": ended after " in line]


def follow(process, log, out=sys.stdout, poll=2.0, since=None):
    """Wait for process, printing each start or end line as the bench writes it to log; return
    the process's exit status. A log last written before since (the run's start, by default the
    call) is a former run's and is not read. A log that is a new file (another inode) belongs to a
    new run and is read from its start; one that is shorter than before is being rewritten, and
    its lines already shown are not shown again."""
    since = time.time() if since is None else since
    shown, identity = 0, None
    while True:
        finished = process.poll() is not None
        try:
            status = log.stat()
            text = log.read_text(errors="replace") if status.st_mtime >= since - 1.0 else ""
        except FileNotFoundError:
            status, text = None, ""
        if text:
            if (status.st_dev, status.st_ino) != identity:
                shown, identity = 0, (status.st_dev, status.st_ino)
            lines = progress_lines(text)
            for line in lines[shown:]:
                print(f"frame {line}", file=out, flush=True)
            shown = max(shown, len(lines))
        if finished:
            return process.returncode
        time.sleep(poll)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/choral.toml")
    parser.add_argument("--plot", default="build/frame/frame.png")
    parser.add_argument("--reuse", action="store_true", help="plot the last run's tables without simulating")
    options = parser.parse_args(argv)

    if not options.reuse:
        start = time.time()
        process = subprocess.Popen(["signoff", "sim", options.config, "frame", "--corner", "tt"], cwd=ROOT)
        status = follow(process, RUN_LOG, since=start)
        if status != 0:
            return status
    runs = sorted((ROOT / "build" / "signoff").glob("*/spec/frame/tt"), key=lambda path: path.stat().st_mtime)
    if not runs:
        print("column_frame: the frame bench left no run at tt", file=sys.stderr)
        return 1
    try:
        table = read(runs[-1] / "dark" / "frame.dat", ["time"] + SAVED)
    except WaveformError as error:
        print(f"column_frame: {error}", file=sys.stderr)
        return 1

    microseconds = table["time"] * 1e6
    figure, (analog, logic) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True,
                                           gridspec_kw={"height_ratios": [3, 2]})
    analog.plot(microseconds, table[INT], color="tab:red", linewidth=1, label="INT")
    analog.plot(microseconds, table[OUT], color="tab:blue", linewidth=1, label="OUT")
    analog.set_ylabel("V")
    analog.set_ylim(0, 1.6)
    analog.grid(color="0.85", linewidth=0.5)
    analog.legend(loc="upper left", fontsize=8, ncol=2)
    vdd = float(table["v(busy)"].max()) or 1.0
    for offset, (signal, label) in enumerate(reversed(LOGIC_TRACES)):
        logic.plot(microseconds, offset * 1.5 + table[signal] / vdd, color="black", linewidth=0.8)
        logic.text(-1, offset * 1.5 + 0.3, label, fontsize=7, ha="right")
    logic.set_yticks([])
    logic.set_xlim(0, microseconds[-1])
    logic.set_xlabel("Time (us), 2 nA beam after a dark memorize")
    figure.tight_layout()
    (ROOT / options.plot).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(ROOT / options.plot)
    plt.close(figure)
    print(f"plot: {options.plot} (extracted tile, tt, from {runs[-1].relative_to(ROOT)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
