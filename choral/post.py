"""Figures of the plain-deck benches, taken from the tables that each deck writes.

    python3 -m choral.post BENCH [--folder DIR]

reads DIR/BENCH.dat (DIR defaults to $SIGNOFF_DIR) and prints its figures as
"name = value" lines. A table that is missing or garbled, or a figure that cannot be
taken, ends the command with a non-zero status and prints no figure.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .phases import Frame
from .waveform import WaveformError, read

US = 1e-6
GATE = "v(xtile.xpixel_10_g)"          # the selected pixel's memory gate on the extracted tile
INTEGRATION = "v(xtile.xpixel_10_int)"

# Instants of the memorize and wake decks (their .param lines hold the same values)
MEMORIZE = {"t_wake": 1e-6, "t_pre": 7e-6, "t_mem": 9e-6, "t_step": 159e-6, "t_samp": 259e-6,
            "t_conn": 260e-6, "t_end": 517e-6}
WAKE = {"t_shoff": 20e-6, "t_seloff": 22e-6, "t_down": 25e-6, "t_wake": 1025e-6, "t_pre": 1031e-6,
        "t_end": 1065e-6, "t_frame_pre": 1070e-6, "t_frame_mem": 1072e-6, "t_frame_samp": 1132e-6,
        "t_frame_conn": 1133e-6, "t_frame_int": 1134e-6, "t_frame_hold": 1174e-6, "t_shoff_top": 1175e-6,
        "t_seloff_top": 1177e-6, "t_down_top": 1180e-6, "t_wake_top": 2180e-6, "t_pre_top": 2186e-6,
        "t_end_top": 2200e-6}
WAKE_HOLDS = {"reset": ("t_down", "t_wake", "t_end"), "top": ("t_down_top", "t_wake_top", "t_end_top")}
POWERDOWN = {"t_down": 10e-6, "t_end": 60e-6}
TILE = {"t_mem": 9e-6, "t_step": 159e-6, "t_end": 259e-6}
TILE_TABLES = {"tile_row0.dat": ("00", "01"), "tile_row1.dat": ("10", "11")}
STAIRCASE = {"t_stair_start": 5e-6, "t_stair": 1.1e-6}
STAIR_GUARD = 0.05e-6
STAIR_REFERENCE = 0.4
FLOOR_STAIRS = 40     # 10 mV stairs from the reference down to 0 V
BUFFER_LEVELS = ("bottom", "middle", "top")

AMBIENT_MEMORIZE = 0.5e-9
SETTLE_SHARE = 0.005
J_WINDOW = (11e-6, 1e-6)  # J averaged over this span before the ambient step
FIRST_READ_DELAY = 2e-6
HELD_READ_DELAY = 4e-6
SLOPE_GUARD = (3e-6, 1e-6)
DROOP_CYCLES = 255
WAKE_BAND = 0.01
WAKE_OUT_SPAN = 15e-6      # the output's own final value is read this long after wake
LINE_BAND = 1e-3
REFERENCE_BRANCH = "i(vreference_supply)"   # ammeter between VDDA and the reference's input branch
BIAS_LINES = {"vbp": "v(xbias.vbp)", "ib": "v(ib)", "vbc": "v(vbc)", "vcn": "v(vcn)",
              "vtrim": "v(vtrim)", "vrst": "v(vrst)"}


def memorize(folder):
    table = read(folder / "memorize.dat", ["time", GATE, "i(vj)"])
    time, gate = table["time"], table[GATE]
    first = measure.value_at(time, gate, MEMORIZE["t_step"] - 1 * US)
    second = measure.value_at(time, gate, MEMORIZE["t_samp"] - 1 * US)
    # the gate's move for a 0.5% step of the memorized current is the settling band
    band = abs(second - first)
    before_step = time <= MEMORIZE["t_step"]
    settle = measure.settle_time(time[before_step], gate[before_step], first, band, MEMORIZE["t_mem"])

    held = measure.value_at(time, gate, MEMORIZE["t_conn"] + 1 * US)
    droop = measure.value_at(time, gate, MEMORIZE["t_conn"] + (1 + DROOP_CYCLES) * US) - held
    per_volt = SETTLE_SHARE * AMBIENT_MEMORIZE / band
    j_line = measure.mean_over(time, table["i(vj)"], MEMORIZE["t_step"] - J_WINDOW[0],
                               MEMORIZE["t_step"] - J_WINDOW[1])
    return {
        "settle_us": settle / US,
        "j_na": j_line * 1e9,
        "band_uv": band * 1e6,
        "gate_droop_uv": droop * 1e6,
        "gate_droop_pa": droop * per_volt * 1e12,
    }


def memorized_settle(time, gate, t_mem, t_step, t_end):
    """Settling time of the memory gate and its band, as in the memorize bench."""
    first = measure.value_at(time, gate, t_step - 1 * US)
    second = measure.value_at(time, gate, t_end - 1 * US)
    band = abs(second - first)
    before_step = time <= t_step
    return measure.settle_time(time[before_step], gate[before_step], first, band, t_mem), band


def tile(folder):
    figures = {}
    settles = []
    for name, tags in TILE_TABLES.items():
        # the gate columns come in the order the deck writes them; the names differ between
        # the schematic and the extracted netlist
        table = list(read(folder / name).values())
        if len(table) != 1 + len(tags):
            raise measure.MeasureError(f"{name}: expected {1 + len(tags)} columns, found {len(table)}")
        time = table[0]
        for tag, gate in zip(tags, table[1:]):
            settle, band = memorized_settle(time, gate, TILE["t_mem"], TILE["t_step"], TILE["t_end"])
            figures[f"settle_{tag}_us"] = settle / US
            figures[f"band_{tag}_uv"] = band * 1e6
            settles.append(settle)
    figures["settle_us"] = max(settles) / US
    return figures


def record_until(time, end, *signals):
    """The record up to the first point at or after end; signals are cut to the same span."""
    stop = int(np.searchsorted(time, end)) + 1
    return (time[:stop],) + tuple(signal[:stop] for signal in signals)


def held_wake(time, out, hold, down, wake, end):
    """Settling, droop and hold dip of one sample held over a power-down from down to wake."""
    held = measure.value_at(time, out, down - 1 * US)
    after = measure.value_at(time, out, wake + WAKE_OUT_SPAN)
    span, span_out = record_until(time, end, out)
    settle = measure.settle_time(span, span_out, held, WAKE_BAND * abs(held), wake)
    # HOLD dips while the buffer's tail collapses and comes back at wake, so the droop is
    # taken from the settled output, not from HOLD inside the power-down
    hold_dip = measure.value_at(time, hold, wake) - measure.value_at(time, hold, down - 1 * US)
    return {"settle_us": settle / US, "held_v": held, "droop_pct": 100.0 * (after - held) / held,
            "hold_dip_mv": hold_dip * 1e3}


def wake(folder):
    table = read(folder / "wake.dat", ["time", "v(out)", "v(hold)"] + list(BIAS_LINES.values()))
    time, out, hold = table["time"], table["v(out)"], table["v(hold)"]
    if time[-1] < WAKE["t_end_top"] * (1 - 1e-9):
        raise measure.MeasureError(f"the record ends at {time[-1]:g} s, before {WAKE['t_end_top']:g} s")

    samples = {name: held_wake(time, out, hold, *(WAKE[instant] for instant in instants))
               for name, instants in WAKE_HOLDS.items()}
    figures = {"settle_us": measure.worst([sample["settle_us"] for sample in samples.values()], "max")}
    for quantity in ("settle_us", "held_v", "droop_pct", "hold_dip_mv"):
        stem, unit = quantity.rsplit("_", 1)
        for name, sample in samples.items():
            figures[f"{stem}_{name}_{unit}"] = sample[quantity]

    # bias lines after the first wake, before the frame that follows it
    for name, column in BIAS_LINES.items():
        span, line = record_until(time, WAKE["t_end"], table[column])
        final = measure.value_at(span, line, WAKE["t_end"])
        figures[f"{name}_recover_us"] = measure.settle_time(span, line, final, LINE_BAND, WAKE["t_wake"]) / US
    return figures


def swing(folder):
    table = read(folder / "swing.dat", ["time", "v(col)", "v(x)", INTEGRATION, "v(sweep_in)", "v(sweep_out)",
                                        "v(floor_in)", "v(floor_out)"])
    frame = Frame()
    time = table["time"]
    window = (time >= frame.integrate_start + FIRST_READ_DELAY) & (time <= frame.hold_start)
    if window.sum() < 5:
        raise measure.MeasureError("too few samples in the integration window")
    column_top = float(table["v(col)"][window].max())
    column_bottom = float(table["v(col)"][window].min())
    inputs, outputs = stair_ends(time, table["v(sweep_in)"], table["v(sweep_out)"])
    ceiling = measure.tracked_ceiling(inputs, outputs, reference=STAIR_REFERENCE)
    inputs, outputs = stair_ends(time, table["v(floor_in)"], table["v(floor_out)"], FLOOR_STAIRS)
    floor = measure.tracked_floor(inputs, outputs, reference=STAIR_REFERENCE)
    integration_top = measure.value_at(time, table[INTEGRATION], frame.hold_start)
    # a J branch out of headroom slows the top half of a full-scale ramp
    middle = (frame.integrate_start + frame.hold_start) / 2
    lower = measure.slope(time, table[INTEGRATION], frame.integrate_start + SLOPE_GUARD[0], middle)
    upper = measure.slope(time, table[INTEGRATION], middle, frame.hold_start - SLOPE_GUARD[1])
    if not lower > 0:
        raise measure.MeasureError(f"the full-scale beam does not raise INT (slope {lower:g} V/s)")
    x_top = measure.value_at(time, table["v(x)"], frame.hold_start)
    return {
        "margin_mv": min(ceiling - column_top, column_bottom - floor) * 1e3,
        "top_margin_mv": (ceiling - column_top) * 1e3,
        "bottom_margin_mv": (column_bottom - floor) * 1e3,
        "ceiling_v": ceiling,
        "floor_v": floor,
        "col_top_v": column_top,
        "col_bottom_v": column_bottom,
        "int_top_v": integration_top,
        "x_top_v": x_top,
        "x_int_gap_mv": (integration_top - x_top) * 1e3,
        "linearity_pct": 100.0 * abs(upper / lower - 1.0),
    }


def stair_ends(time, inputs, outputs, count=None):
    """Settled input and output at the end of the reference level and of every stair (or the first count)."""
    ends = [STAIRCASE["t_stair_start"] - STAIR_GUARD]
    stair = 1
    while STAIRCASE["t_stair_start"] + stair * STAIRCASE["t_stair"] <= time[-1] and (count is None or stair <= count):
        ends.append(STAIRCASE["t_stair_start"] + stair * STAIRCASE["t_stair"] - STAIR_GUARD)
        stair += 1
    return ([measure.value_at(time, inputs, end) for end in ends],
            [measure.value_at(time, outputs, end) for end in ends])


def integration_slope(time, signal, index, frame=Frame()):
    start = index * frame.length
    return measure.slope(time, signal, start + frame.integrate_start + SLOPE_GUARD[0],
                         start + frame.hold_start - SLOPE_GUARD[1])


def powerdown(folder):
    table = read(folder / "powerdown.dat", ["time", "i(vdda)", "i(viref)", REFERENCE_BRANCH])
    time = table["time"]
    start, stop = POWERDOWN["t_end"] - 10 * US, POWERDOWN["t_end"]
    supply = -measure.mean_over(time, table["i(vdda)"], start, stop)
    branch = measure.mean_over(time, table[REFERENCE_BRANCH], start, stop)
    reference = -measure.mean_over(time, table["i(viref)"], start, stop)
    column = column_supply(supply, branch)
    return {"current_ua": column / US, "vdda_na": supply * 1e9, "reference_branch_na": branch * 1e9,
            "iref_na": reference * 1e9}


def column_supply(supply, branch):
    """The column's own VDDA current: the supply's less the reference's input branch, which VDDA also feeds."""
    if not branch > 0:
        raise measure.MeasureError(f"the reference's input branch draws {branch:g} A from VDDA, not a positive current")
    return supply - branch


def mismatch(folder):
    table = read(folder / "mismatch.dat", ["time", "v(out)"])
    time, out = table["time"], table["v(out)"]
    residual = integration_slope(time, out, 0)
    reference = integration_slope(time, out, 1)
    return {"residual_pct": measure.residual_pct(residual, reference)}


def buffer(folder):
    """Worst phase margin of the follower over the held sample's range, from the deck's printout."""
    names = [f"phase_margin_{level}_deg" for level in BUFFER_LEVELS]
    printed = printed_figures(folder / "run.log", names)
    return {"phase_margin_deg": measure.worst([printed[name] for name in names], "min")}


def printed_figures(log, names):
    """The last value printed as "name = number" in a deck's log for each name; each must be there."""
    text = log.read_text(errors="replace")
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise measure.MeasureError(f"{log}: no figure {name}")
        try:
            figures[name] = float(found[-1])
        except ValueError:
            raise measure.MeasureError(f"{log}: unparsed figure {name} = {found[-1]!r}") from None
    return figures


BENCHES = {
    "buffer": buffer,
    "memorize": memorize,
    "wake": wake,
    "swing": swing,
    "powerdown": powerdown,
    "mismatch": mismatch,
    "tile": tile,
}


def operating_point_fell_back(log_text):
    """True where ngspice gave up on the operating point and ran its transient fallback."""
    return "transient op started" in log_text.lower()


def check_log(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no simulator log, so the operating point cannot be checked")
    if operating_point_fell_back(log.read_text(errors="replace")):
        raise measure.MeasureError("the operating point failed and ngspice fell back to a transient one")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    if not options.folder:
        print("post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        check_log(Path(options.folder))
        figures = BENCHES[options.bench](Path(options.folder))
    except (WaveformError, measure.MeasureError) as error:
        print(f"post {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
