"""Main function of the full column: three frames, each simulated from power-down in a run of its own.

    python3 -m choral.column bench
        the sign-off command bench: runs the three frames of the full column (32 extracted tiles)
        at the recorded trim code of the corner, side by side, and prints the signal error, the
        active supply current and the held steps

The frames are a 2 nA beam over 2 nA of memorized ambient, a 2 nA beam after a dark memorize, and a
1 nA beam after a dark memorize. Each starts from the operating point in power-down, as a frame
after a long idle does.
"""

import fcntl
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from . import measure
from .command import bench_main, print_figures
from .phases import EDGE, Frame, sources_text
from .post import FIRST_READ_DELAY, HELD_READ_DELAY, operating_point_fell_back
from .trim import SPICEINIT, failed
from .waveform import WaveformError, read

ROOT = Path(__file__).resolve().parent.parent
US = 1e-6
SELECTED = 63
IDLE_AMBIENT = 2e-9
FRAMES = (("ambient", 2e-9, 2e-9), ("dark", 0.0, 2e-9), ("half", 0.0, 1e-9))   # name, ambient, beam
OUT = "v(out)"
ANODE = f"v(x{SELECTED})"
INT = "v(xcolumn.xtile31.xpixel_10_int)"   # the selected pixel's INT on the extracted tile
SUPPLY = "i(vdda)"
SAVED = [OUT, ANODE, INT, "v(xcolumn.col)", "v(xcolumn.hold)", SUPPLY]
RELTOL = 1e-4
# A full-column run holds about 3.7 GB (ps during the CI run of 0252d29), and the column and
# frame benches at three corners would start twelve of them at once, which a 24 GB machine cannot
# hold. Every process that simulates the full column takes one of these slots first. The
# powerdown deck also simulates the full column but runs outside them, so four slots leave room
# for it: with five, six runs at once were killed by the OOM killer (CI run of cd34de0).
FULL_COLUMN_SLOTS = 4
SLOT_FOLDER = ROOT / "build" / "full_column_slots"


class ColumnError(RuntimeError):
    """A frame that failed to simulate or could not be read."""


def recorded_code(corner, record=ROOT / "spice" / "trim_codes.spice"):
    """The trim code that the record holds for a corner."""
    found = re.findall(rf"\btrim_code_{re.escape(corner)}=(\d+)\b", Path(record).read_text())
    if len(found) != 1:
        raise ColumnError(f"{record} holds {len(found)} codes for corner {corner}")
    return int(found[0])


def deck_text(name, ambient, beam, code, header, netlist, frame=Frame()):
    bits = [(code >> bit) & 1 for bit in range(4)]
    beam_pwl = (f"0 0 {frame.integrate_start:.9g} 0 {frame.integrate_start + EDGE:.9g} {beam:g} "
                f"{frame.hold_start:.9g} {beam:g} {frame.hold_start + EDGE:.9g} 0")
    lines = [
        f"CHORAL column: the {name} frame on the full column at code {code}",
        f".include {header}",
        # With 128 pixels the operating point in power-down did not converge at reltol 1e-5
        # (itl1 1000), and with ngspice's transient fallback one frame ran for over 20 minutes.
        # The figures here are held steps of tens of mV and a supply current, so reltol is 1e-4
        # for this deck alone; abstol, vntol, chgtol and gmin stay as configured.
        "* reltol relaxed for the full column's operating point in power-down",
        f".option reltol={RELTOL:g}",
        "* KLU: the same time points and held steps as Sparse 1.3 here, in half the time",
        ".option klu",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'column.spice'}",
        f".include {ROOT / 'benches' / 'reference.inc'}",
        f".include {ROOT / 'benches' / 'idle_column.inc'}",
        f".include {ROOT / 'benches' / 'column_instance.inc'}",
        f".param idle_ambient={IDLE_AMBIENT:g}",
        "vdda vdda 0 {vdd}",
        "vphoto vphoto 0 {vdd}",
        "viref iref_pin iref 0",
        sources_text([frame]).rstrip("\n"),
    ]
    lines += [f"vtrim{bit} trim{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(bits)]
    lines += [
        "cload out 0 1p",
        f"cphoto{SELECTED} x{SELECTED} vdda 50f",
        f"iambient{SELECTED} vphoto x{SELECTED} {ambient:g}",
        f"ibeam{SELECTED} vphoto x{SELECTED} pwl({beam_pwl})",
        f".tran 0.1u {frame.length:.9g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(SAVED),
        "run",
        "wrdata column.dat " + " ".join(SAVED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@contextmanager
def full_column_slot(slots=FULL_COLUMN_SLOTS, folder=None):
    """Hold one of a few slots that every process simulating the full column shares."""
    folder = Path(folder or SLOT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(slots):
            handle = open(Path(folder) / f"slot{index}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(2)


def run_full_column(run_folder, deck, error):
    """Run one full-column deck in a slot of its own; any failure raises error."""
    run_folder = Path(run_folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "deck.sp").write_text(deck)
    (run_folder / ".spiceinit").write_text(SPICEINIT)
    with full_column_slot():
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_folder, capture_output=True, text=True)
    (run_folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode < 0:
        raise error(f"ngspice was killed by signal {-result.returncode} on {run_folder / 'deck.sp'}")
    if result.returncode != 0 or failed(result.stdout + result.stderr):
        raise error(f"ngspice failed on {run_folder / 'deck.sp'} (see ngspice.log)")
    if operating_point_fell_back(result.stdout + result.stderr):
        raise error(f"the operating point of {run_folder / 'deck.sp'} fell back to a transient one")


def simulate(folder, name, ambient, beam, code, header, netlist):
    run_full_column(Path(folder) / name, deck_text(name, ambient, beam, code, header, netlist), ColumnError)
    return read_frame(Path(folder) / name)


def read_frame(run_folder):
    try:
        return read(Path(run_folder) / "column.dat", ["time", OUT, INT, SUPPLY])
    except WaveformError as error:
        raise ColumnError(str(error)) from None


def held_step(table, frame=Frame()):
    """Held output step of a frame: the held read less the read at the start of integration."""
    first = measure.value_at(table["time"], table[OUT], frame.integrate_start + FIRST_READ_DELAY)
    held = measure.value_at(table["time"], table[OUT], frame.read_start + HELD_READ_DELAY)
    return held - first


def figures(tables, frame=Frame()):
    """Figures of the three frames, given as {name: table} for ambient, dark and half."""
    missing = [name for name, *_ in FRAMES if name not in tables]
    if missing:
        raise measure.MeasureError(f"no table for the frames {missing}")
    steps = {name: held_step(tables[name], frame) for name, *_ in FRAMES}
    supplies = [-measure.mean_over(tables[name]["time"], tables[name][SUPPLY], 0.0, frame.length)
                for name, *_ in FRAMES]
    return {
        "signal_error_pct": measure.signal_error_pct(steps["ambient"], steps["dark"], steps["half"]),
        "active_ua": sum(supplies) / len(supplies) / US,
        "step_ambient_mv": steps["ambient"] * 1e3,
        "step_dark_mv": steps["dark"] * 1e3,
        "step_half_mv": steps["half"] * 1e3,
        "int_top_v": measure.value_at(tables["dark"]["time"], tables["dark"][INT], frame.hold_start),
    }


def side_by_side(simulate_frame, folder, code, *arguments):
    """Tables of the three frames, each simulated in a run of its own, all at once."""
    with ThreadPoolExecutor(max_workers=len(FRAMES)) as pool:
        runs = {name: pool.submit(simulate_frame, folder, name, ambient, beam, code, *arguments)
                for name, ambient, beam in FRAMES}
        return {name: run.result() for name, run in runs.items()}


def bench(_options):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (folder and header and netlist and corner):
        print("column bench: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set",
              file=sys.stderr)
        return 2
    try:
        code = recorded_code(corner)
        tables = side_by_side(simulate, folder, code, header, netlist)
        results = figures(tables)
    except (ColumnError, measure.MeasureError) as error:
        print(f"column bench: {error}", file=sys.stderr)
        return 1
    print_figures({"code": code} | results)
    return 0


def main(argv=None):
    return bench_main(__doc__, bench, argv)


if __name__ == "__main__":
    sys.exit(main())
