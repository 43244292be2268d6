"""Whole frames on transistors with the sequencer in the loop.

    python3 -m choral.frame bench
        the sign-off command bench: runs three frames of the full column (32 extracted tiles)
        at the code that make trim recorded for the corner's process (the search at 1.8 V,
        27 C, which the trim bench repeats and holds to the record) and at the corner's own
        supply and temperature, side by side. The sequencer runs in ngspice's d_cosim
        (choral/cosim.py) and drives the phase driver's inputs and PD. It prints the signal
        error, the active supply current, the held steps, the code and the sequencer's own
        timing as read off its outputs.

The frames are a 2 nA beam over 2 nA of memorized ambient, a 2 nA beam after a dark memorize (full
swing) and a 1 nA beam after a dark memorize. Each starts from the operating point in power-down.
The beam shines while BEAM is high. OUT is read at the start of integration and again while VALID
is high.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import cosim, full_column, measure, trim
from .command import bench_main, print_figures
from .full_column import INT, RELTOL, SELECTED
from .phases import CLOCK, CONNECT, HOLD, PRECHARGE, READ, SAMPLE, WAKE
from .post import FIRST_READ_DELAY, HELD_READ_DELAY
from .trim import TrimError, recorded_code
from .waveform import WaveformError, read

ROOT = Path(__file__).resolve().parent.parent
US = 1e-6
MEM_COUNT = 60
INT_COUNT = 40
BUSY_CYCLES = WAKE + PRECHARGE + MEM_COUNT + SAMPLE + CONNECT + INT_COUNT + HOLD + READ
IDLE_AMBIENT = 2e-9
FRAMES = (("ambient", 2e-9, 2e-9), ("dark", 0.0, 2e-9), ("half", 0.0, 1e-9))   # name, ambient, beam
# RST_N rises after the wrapper's first clock edge; START is taken on the third rising edge
# after it, at 3.5 us
RESET_RELEASE = 0.75e-6
START_HIGH = (2.6e-6, 3.9e-6)
STIMULUS = cosim.Stimulus(MEM_COUNT, INT_COUNT, ((RESET_RELEASE, "rst_n", 1), (START_HIGH[0], "start", 1),
                                                 (START_HIGH[1], "start", 0)))
SCHEDULE_END = 140e-6     # the sequencer alone is run this long; the frame ends well inside it
OUT = "v(out)"
SUPPLY = "i(vdda)"
REFERENCE_BRANCH = "i(vreference_supply)"
SAVED = [OUT, "v(beam)", "v(valid)", "v(busy)", "v(pd)", "v(ph_samp)", INT, SUPPLY, REFERENCE_BRANCH]
LOGIC_HIGH = 0.5          # share of VDD at which a bridged output is read as switched


class FrameError(RuntimeError):
    """A frame that failed to simulate or could not be read."""


# DECKS

def stop_time(changes):
    """The end of the simulated frame: the sequencer's last output change, and a margin."""
    found = cosim.edges(changes)
    if not found:
        raise FrameError("the sequencer's outputs never change")
    return found[-1] + cosim.STOP_MARGIN


def deck_text(name, ambient, beam, code, header, netlist, vvp, changes):
    lines = [
        f"CHORAL frame: the {name} frame on the full column, sequencer in the loop, code {code}",
        f".include {header}",
        "* reltol relaxed for the full column's operating point",
        f".option reltol={RELTOL:g}",
        "* KLU: Sparse 1.3 gives the same time points and held steps here in about 1.2 times the time",
        ".option klu",
        "* At ff, Newton's method alone ran its 10000 iterations on the operating point in power-down",
        "* (9 minutes) without converging; gmin stepping from 300 converges in about 150 more",
        f".option itl1={full_column.OPERATING_POINT_ITERATIONS}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'column.spice'}",
        f".include {ROOT / 'benches' / 'reference.inc'}",
        f".include {ROOT / 'benches' / 'idle_column.inc'}",
        f".include {ROOT / 'benches' / 'column_instance.inc'}",
        f".param idle_ambient={IDLE_AMBIENT:g}",
        "vdda vdda 0 {vdd}",
        "vphoto vphoto 0 {vdd}",
        "viref iref_pin iref 0",
        "",
    ]
    lines += cosim.deck_lines(STIMULUS, vvp, cosim.edges(changes))
    lines += ["", "* TRIM CODE"]
    lines += trim.bit_sources(code)
    lines += [
        "",
        "* LIGHT",
        "* The sheet beam shines while BEAM is high, at the beam's current for a full BEAM level.",
        "cload out 0 1p",
        f"cphoto{SELECTED} x{SELECTED} vdda 50f",
        f"iambient{SELECTED} vphoto x{SELECTED} {ambient:g}",
        f"gbeam{SELECTED} vphoto x{SELECTED} beam 0 {{{beam:g}/vdd}}",
        f".tran {full_column.MAX_STEP:g} {stop_time(changes):.9g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(SAVED),
        "run",
        "wrdata frame.dat " + " ".join(SAVED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, ambient, beam, code, header, netlist, vvp, changes):
    deck = deck_text(name, ambient, beam, code, header, netlist, vvp, changes)
    try:
        full_column.run(Path(folder) / name, deck, cosim.SPICEINIT, cosim.check_log)
    except (full_column.FullColumnError, cosim.CosimError) as error:
        raise FrameError(str(error)) from None
    return read_frame(Path(folder) / name)


def read_frame(run_folder):
    try:
        return read(Path(run_folder) / "frame.dat", ["time"] + SAVED)
    except WaveformError as error:
        raise FrameError(str(error)) from None


def side_by_side(folder, code, *arguments):
    """Tables of the three frames, each simulated in a run of its own, all at once."""
    with ThreadPoolExecutor(max_workers=len(FRAMES)) as pool:
        runs = {name: pool.submit(simulate, folder, name, ambient, beam, code, *arguments)
                for name, ambient, beam in FRAMES}
        return {name: run.result() for name, run in runs.items()}


# FIGURES

def windows(time, signal, threshold):
    """(rise, fall) instants of each stretch where a signal stands above threshold."""
    time, signal = np.asarray(time), np.asarray(signal)
    above = signal > threshold
    edges = np.nonzero(above[1:] != above[:-1])[0]

    def crossing(index):
        fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
        return float(time[index] + fraction * (time[index + 1] - time[index]))

    instants = [crossing(index) for index in edges]
    if above[0]:
        instants.insert(0, float(time[0]))
    if above[-1]:
        instants.append(float(time[-1]))
    return list(zip(instants[0::2], instants[1::2]))


def one_window(table, signal, vdd):
    found = windows(table["time"], table[signal], LOGIC_HIGH * vdd)
    if len(found) != 1:
        raise measure.MeasureError(f"{signal} is high {len(found)} times in the frame, not once")
    return found[0]


def held_step(table, vdd):
    """OUT read while VALID is high, less OUT read at the start of integration (BEAM's rise)."""
    beam_on, _ = one_window(table, "v(beam)", vdd)
    valid_on, valid_off = one_window(table, "v(valid)", vdd)
    held_at = valid_on + HELD_READ_DELAY
    if not held_at < valid_off:
        raise measure.MeasureError(f"the held read at {held_at:g} s falls after VALID at {valid_off:g} s")
    first = measure.value_at(table["time"], table[OUT], beam_on + FIRST_READ_DELAY)
    return measure.value_at(table["time"], table[OUT], held_at) - first


def column_supply(table, vdd):
    """Mean VDDA current of the column while BUSY is high, the reference's own input branch left out."""
    busy_on, busy_off = one_window(table, "v(busy)", vdd)
    drawn = -np.asarray(table[SUPPLY]) - np.asarray(table[REFERENCE_BRANCH])
    return measure.mean_over(table["time"], drawn, busy_on, busy_off)


def timing(table, vdd):
    """The sequencer's phases as its outputs show them, in clock cycles; a frame off the table fails."""
    beam_on, beam_off = one_window(table, "v(beam)", vdd)
    valid_on, valid_off = one_window(table, "v(valid)", vdd)
    busy_on, busy_off = one_window(table, "v(busy)", vdd)
    memorize_on, memorize_off = windows(table["time"], table["v(ph_samp)"], LOGIC_HIGH * vdd)[0]
    cycles = {
        "integrate_cycles": (beam_off - beam_on) / CLOCK,
        "read_cycles": (valid_off - valid_on) / CLOCK,
        "busy_cycles": (busy_off - busy_on) / CLOCK,
        "samp_cycles": (memorize_off - memorize_on) / CLOCK,
    }
    expected = {"integrate_cycles": INT_COUNT, "read_cycles": READ, "busy_cycles": BUSY_CYCLES,
                "samp_cycles": PRECHARGE + MEM_COUNT}
    for name, value in cycles.items():
        if abs(value - expected[name]) > 0.1:
            raise measure.MeasureError(f"{name} is {value:.3f} in the simulated frame, not {expected[name]}")
    if abs(valid_off - busy_off) > 0.1 * CLOCK:
        raise measure.MeasureError(f"VALID falls at {valid_off:g} s and BUSY at {busy_off:g} s")
    return cycles


def figures(tables, vdd):
    """Figures of the three frames, given as {name: table} for ambient, dark and half."""
    missing = [name for name, *_ in FRAMES if name not in tables]
    if missing:
        raise measure.MeasureError(f"no table for the frames {missing}")
    steps = {name: held_step(tables[name], vdd) for name, *_ in FRAMES}
    supplies = [column_supply(tables[name], vdd) for name, *_ in FRAMES]
    dark = tables["dark"]
    results = {
        "signal_error_pct": measure.signal_error_pct(steps["ambient"], steps["dark"], steps["half"]),
        "active_ua": sum(supplies) / len(supplies) / US,
        "step_ambient_mv": steps["ambient"] * 1e3,
        "step_dark_mv": steps["dark"] * 1e3,
        "step_half_mv": steps["half"] * 1e3,
        "int_top_v": measure.value_at(dark["time"], dark[INT], one_window(dark, "v(beam)", vdd)[1]),
    }
    results.update(timing(dark, vdd))
    return results


# COMMANDS

def bench(_options):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (folder and header and netlist and vdd and corner):
        print("frame bench: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_CORNER"
              " must be set", file=sys.stderr)
        return 2
    try:
        vvp = cosim.compile_sequencer(folder)
        changes = cosim.schedule(folder, STIMULUS, SCHEDULE_END)
        code = recorded_code(corner)
        tables = side_by_side(folder, code, header, netlist, vvp, changes)
        results = figures(tables, float(vdd))
    except (FrameError, TrimError, cosim.CosimError, measure.MeasureError) as error:
        print(f"frame bench: {error}", file=sys.stderr)
        return 1
    print_figures({"code": code} | results)
    return 0


def main(argv=None):
    return bench_main(__doc__, bench, argv)


if __name__ == "__main__":
    sys.exit(main())
