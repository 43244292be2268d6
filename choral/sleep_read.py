"""The hold-and-sleep read on transistors, with the sequencer in the loop.

    python3 -m choral.sleep_read bench
        the sign-off command bench: two SLEEP frames on the short column (one extracted tile with
        the column blocks) at the corner's recorded trim code, one with a dark sample and one
        with a full-scale beam, each in a run of its own. The sequencer runs in d_cosim
        (choral/cosim.py). After hold the column sleeps in power-down for SLEEP_TIME, then READ
        wakes it. The bench prints the error of OUT at VALID's rise against the sample OUT
        presented before the sleep, as a share of the full-scale held step, and the sleep after
        which that error would reach 1% if it grew in proportion to the sleep.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cosim, measure, trim
from .command import bench_main, print_figures
from .frame import LOGIC_HIGH, one_window, windows
from .phases import CLOCK
from .trim import ACTIVE_ROW, IDLE_AMBIENT, TrimError, failed, recorded_code
from .post import operating_point_fell_back
from .waveform import WaveformError, read

ROOT = Path(__file__).resolve().parent.parent
MEM_COUNT = 60
INT_COUNT = 40
FULL_SCALE_BEAM = 2e-9    # 40 cycles of 2 nA take INT to the top of its swing
SAMPLES = (("dark", 0.0), ("full", FULL_SCALE_BEAM))
SLEEP_TIME = 1e-3
RESET_RELEASE = 0.75e-6
START_HIGH = (2.6e-6, 3.9e-6)      # taken at 3.5 us
HELD_AT = 116.5e-6                 # the sequencer's HELD rise for these counts
READ_HIGH = (HELD_AT + SLEEP_TIME + 0.1e-6, HELD_AT + SLEEP_TIME + 1.4e-6)
SCHEDULE_END = READ_HIGH[1] + 20e-6
READ_WAKE = 2                      # cycles from READ taken to VALID
BEFORE_SLEEP = 0.05e-6             # the held sample is read this long before HELD rises
STIMULUS = cosim.Stimulus(MEM_COUNT, INT_COUNT, (
    (RESET_RELEASE, "rst_n", 1), (START_HIGH[0], "start", 1), (START_HIGH[0], "sleep", 1),
    (START_HIGH[1], "start", 0), (START_HIGH[1], "sleep", 0), (READ_HIGH[0], "read", 1),
    (READ_HIGH[1], "read", 0)))
OUT = "v(out)"
HOLD = "v(xcolumn.hold)"
SAVED = [OUT, HOLD, "v(valid)", "v(busy)", "v(held)", "v(pd)"]


class SleepReadError(RuntimeError):
    """A run that failed or could not be read."""


def deck_text(name, beam, code, header, netlist, vvp, changes):
    anodes = " ".join([f"x{row}" for row in range(ACTIVE_ROW + 1)] + [f"xn{row}" for row in range(ACTIVE_ROW + 1)])
    lines = [
        f"CHORAL sleep read: a SLEEP frame with the {name} sample on the short column, code {code}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'column_short.spice'}",
        f".include {ROOT / 'benches' / 'reference.inc'}",
        f".include {ROOT / 'benches' / 'idle_short.inc'}",
        f".param idle_ambient={IDLE_AMBIENT:g}",
        "vdda vdda 0 {vdd}",
        "vphoto vphoto 0 {vdd}",
        "",
    ]
    lines += cosim.deck_lines(STIMULUS, vvp, cosim.edges(changes))
    lines += ["", "* TRIM CODE"]
    lines += trim.bit_sources(code)
    lines += [
        "",
        "* COLUMN AND LIGHT",
        "xcolumn vdda 0 iref pd ph_rst ph_sub ph_samp ph_selj ph_sel ph_sh trim0 trim1 trim2 trim3 out",
        f"+ {anodes} vrst column_short",
        "cload out 0 1p",
        f"cphoto{ACTIVE_ROW} x{ACTIVE_ROW} vdda 50f",
        f"gbeam{ACTIVE_ROW} vphoto x{ACTIVE_ROW} beam 0 {{{beam:g}/vdd}}",
        f".tran 0.1u {cosim.edges(changes)[-1] + cosim.STOP_MARGIN:.9g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(SAVED),
        "run",
        "wrdata sleep_read.dat " + " ".join(SAVED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, beam, code, header, netlist, vvp, changes):
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "deck.sp").write_text(deck_text(name, beam, code, header, netlist, vvp, changes))
    (run_folder / ".spiceinit").write_text(cosim.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_folder / "ngspice.log").write_text(log)
    if result.returncode != 0 or failed(log):
        raise SleepReadError(f"ngspice failed on {run_folder / 'deck.sp'} (see ngspice.log)")
    if operating_point_fell_back(log):
        raise SleepReadError(f"the operating point of {run_folder / 'deck.sp'} fell back to a transient one")
    try:
        cosim.check_log(log)
        return read(run_folder / "sleep_read.dat", ["time"] + SAVED)
    except (cosim.CosimError, WaveformError) as error:
        raise SleepReadError(f"{run_folder}: {error}") from None


# FIGURES

def one_read(table, vdd):
    """(held, read, sleep) of one SLEEP frame: OUT before the sleep and at VALID's rise, and the
    time from HELD's rise to READ's taking."""
    time = table["time"]
    held_on, held_off = one_window(table, "v(held)", vdd)
    valid_on, valid_off = one_window(table, "v(valid)", vdd)
    busy = windows(time, table["v(busy)"], LOGIC_HIGH * vdd)
    if len(busy) != 2:
        raise measure.MeasureError(f"BUSY is high {len(busy)} times, not for the frame and the read")
    if abs(busy[0][1] - held_on) > 0.1 * CLOCK or abs(busy[1][0] - held_off) > 0.1 * CLOCK:
        raise measure.MeasureError("BUSY does not fall as HELD rises and rise as HELD falls")
    if abs((valid_on - held_off) / CLOCK - READ_WAKE) > 0.1:
        raise measure.MeasureError(f"VALID rises {(valid_on - held_off) / CLOCK:.2f} cycles after READ is taken")
    if abs(valid_off - busy[1][1]) > 0.1 * CLOCK:
        raise measure.MeasureError("VALID and BUSY do not fall together at the end of the read")
    held = measure.value_at(time, table[OUT], held_on - BEFORE_SLEEP)
    presented = measure.value_at(time, table[OUT], valid_on)
    return held, presented, held_off - held_on


def figures(tables, vdd):
    """Figures of the dark and full-scale SLEEP frames, given as {name: table}."""
    missing = [name for name, _ in SAMPLES if name not in tables]
    if missing:
        raise measure.MeasureError(f"no table for the samples {missing}")
    reads = {name: one_read(tables[name], vdd) for name, _ in SAMPLES}
    full_scale = reads["full"][0] - reads["dark"][0]
    if not full_scale > 0:
        raise measure.MeasureError(f"the full-scale held step is {full_scale:g} V, not positive")
    results = {}
    errors = []
    for name, (held, presented, sleep) in reads.items():
        error = 100.0 * (presented - held) / full_scale
        results[f"held_{name}_v"] = held
        results[f"error_{name}_pct"] = error
        results[f"sleep_{name}_ms"] = sleep * 1e3
        errors.append((abs(error), sleep))
    results["full_scale_mv"] = full_scale * 1e3
    results["error_pct"] = measure.worst([error for error, _ in errors], "max")
    # HOLD itself cannot show the loss: in power-down it follows the buffer's input, and it comes
    # back at wake. The error is taken to grow in proportion to the sleep, which overstates it,
    # because part of it is the wake's own.
    results["longest_sleep_ms"] = measure.worst(
        [sleep * 1e3 / error if error > 0 else float("inf") for error, sleep in errors], "min")
    return results


# COMMANDS

def bench(_options):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (folder and header and netlist and vdd and corner):
        print("sleep-read bench: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_CORNER"
              " must be set", file=sys.stderr)
        return 2
    try:
        code = recorded_code(corner)
        vvp = cosim.compile_sequencer(folder)
        changes = cosim.schedule(folder, STIMULUS, SCHEDULE_END)
        with ThreadPoolExecutor(max_workers=len(SAMPLES)) as pool:
            runs = {name: pool.submit(simulate, folder, name, beam, code, header, netlist, vvp, changes)
                    for name, beam in SAMPLES}
            tables = {name: run.result() for name, run in runs.items()}
        results = figures(tables, float(vdd))
    except (SleepReadError, TrimError, cosim.CosimError, measure.MeasureError) as error:
        print(f"sleep-read bench: {error}", file=sys.stderr)
        return 1
    print_figures({"code": code} | results)
    return 0


def main(argv=None):
    return bench_main(__doc__, bench, argv)


if __name__ == "__main__":
    sys.exit(main())
