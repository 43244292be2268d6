"""Runs of the full column (32 extracted tiles), each in one of a few shared slots.

A full-column ngspice holds about 3.7 GB, because every MOS instance carries its own copy of
the kit's bin cards, so the number of such runs at once is what bounds CI's memory. Every
process that simulates the full column takes one of the slots first.
"""

import fcntl
import subprocess
import sys
import time
from contextlib import contextmanager
from pathlib import Path

from .post import operating_point_fell_back
from .trim import SPICEINIT, failed

ROOT = Path(__file__).resolve().parent.parent
SELECTED = 63
INT = "v(xcolumn.xtile31.xpixel_10_int)"   # the selected pixel's INT on the extracted tile
# Three runs of 3.7 GB leave room on a 16 GB machine for the short-column benches, the
# mismatch samples and the flow, which CI runs at the same time.
SLOTS = 3
SLOT_FOLDER = ROOT / "build" / "full_column_slots"
# With 128 pixels the operating point in power-down did not converge at reltol 1e-5 (itl1
# 1000). The figures of these decks are held steps of tens of mV and supply currents, so reltol
# is 1e-4 for them alone; abstol, vntol, chgtol and gmin stay as configured.
RELTOL = 1e-4
OPERATING_POINT_ITERATIONS = 300
# The step is left to the truncation error between the phase edges. On the short column at tt a
# frame's held step moved by 14 ppm (262.2659 to 262.2696 mV) between 0.1 and 0.5 us, for 30%
# fewer time points.
MAX_STEP = 0.5e-6


class FullColumnError(RuntimeError):
    """A full-column run that failed, was killed, or fell back to a transient operating point."""


@contextmanager
def slot(slots=SLOTS, folder=None):
    """Hold one of a few slots that every process simulating the full column shares."""
    folder = Path(folder or SLOT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(slots):
            handle = open(folder / f"slot{index}.lock", "w")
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


def run(run_folder, deck, spiceinit=SPICEINIT, check=None):
    """Run one full-column deck in a slot of its own and return its log; any failure raises.
    check, where given, reads the log and raises on a fault of its own."""
    run_folder = Path(run_folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "deck.sp").write_text(deck)
    (run_folder / ".spiceinit").write_text(spiceinit)
    with slot():
        started = time.monotonic()
        print(f"{run_folder.name}: started", file=sys.stderr, flush=True)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_folder, capture_output=True, text=True)
        print(f"{run_folder.name}: ended after {time.monotonic() - started:.0f} s", file=sys.stderr, flush=True)
    log = result.stdout + result.stderr
    (run_folder / "ngspice.log").write_text(log)
    if result.returncode < 0:
        raise FullColumnError(f"ngspice was killed by signal {-result.returncode} on {run_folder / 'deck.sp'}")
    if result.returncode != 0 or failed(log):
        raise FullColumnError(f"ngspice failed on {run_folder / 'deck.sp'} (see ngspice.log)")
    if operating_point_fell_back(log):
        raise FullColumnError(f"the operating point of {run_folder / 'deck.sp'} fell back to a transient one")
    if check:
        check(log)
    return log
