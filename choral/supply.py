"""Residual moved by a step and a ripple of VDDA on the short column, at the recorded trim code.

    python3 -m choral.supply bench
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, trim
from .command import bench_main, print_figures
from .phases import EDGE
from .trim import Lit

STEP = 0.02                 # V, at the beam's rising edge
RIPPLE = 0.01               # V amplitude during integration
RIPPLE_HZ = 100e3
AMBIENTS = (1e-9, 2e-9)
DISTURBANCES = ("step", "ripple")
POINTS_PER_LINE = 8


class SupplyError(RuntimeError):
    """A supply run that failed, or a sequence that cannot be judged."""


@dataclass(frozen=True)
class Disturbed:
    """A frame of the sequence and the disturbance of VDDA in it (None for a quiet frame)."""

    lit: Lit
    disturbance: str | None = None


# Undisturbed frames first. The step frames come last, because VDDA steps back down at the end
# of each, in the next frame's power-down.
SEQUENCE = ([Disturbed(Lit(0.0, trim.REFERENCE_BEAM))]
            + [Disturbed(Lit(ambient)) for ambient in AMBIENTS]
            + [Disturbed(Lit(ambient), "ripple") for ambient in AMBIENTS]
            + [Disturbed(Lit(ambient), "step") for ambient in AMBIENTS])


# SUPPLY WAVEFORM

def step_points(sequence):
    """(instant, offset from vdd) breakpoints of the step part of VDDA over a sequence."""
    frames = [item.lit.frame for item in sequence]
    starts, end = trim.starts(frames)
    points = [(0.0, 0.0)]
    for start, item in zip(starts, sequence):
        if item.disturbance not in (None, *DISTURBANCES):
            raise SupplyError(f"unknown disturbance {item.disturbance!r}")
        if item.disturbance == "step":
            frame = item.lit.frame
            rise, fall = start + frame.integrate_start, start + frame.length
            points += [(rise, 0.0), (rise + EDGE, STEP), (fall, STEP), (fall + EDGE, 0.0)]
    if end > points[-1][0]:
        points.append((end, 0.0))
    return points


def ripple_windows(sequence):
    """(start, stop) of the ripple in each rippled frame: its integration, in whole periods."""
    frames = [item.lit.frame for item in sequence]
    windows = []
    for start, item in zip(trim.starts(frames)[0], sequence):
        if item.disturbance == "ripple":
            frame = item.lit.frame
            periods = (frame.hold_start - frame.integrate_start) * RIPPLE_HZ
            if abs(periods - round(periods)) > 1e-6:
                raise SupplyError(f"an integration of {periods:g} ripple periods does not end on a whole period")
            windows.append((start + frame.integrate_start, start + frame.hold_start))
    return windows


def offset_at(sequence, instant):
    """VDDA less vdd at an instant, as the sources of supply_lines give it."""
    points = step_points(sequence)
    offset = float(np.interp(instant, [time for time, _ in points], [level for _, level in points]))
    for begin, stop in ripple_windows(sequence):
        if begin < instant < stop:
            offset += RIPPLE * math.sin(2 * math.pi * RIPPLE_HZ * (instant - begin))
    return offset


def supply_lines(sequence):
    """Sources of VDDA and the photodiode rail: a PWL for the steps, in series with a sine that
    starts at each ripple window and an opposite one that cancels it at the window's end. Sines
    set no breakpoints; a PWL ripple with 40 points a period stopped ngspice with a time step too
    small (tt, extracted tile)."""
    tokens = [f"{time:.9g} " + ("{vdd}" if abs(level) < 1e-12 else f"{{vdd{level:+.6g}}}")
              for time, level in step_points(sequence)]
    rows = [" ".join(tokens[index:index + POINTS_PER_LINE]) for index in range(0, len(tokens), POINTS_PER_LINE)]
    nodes = [f"supply_ripple{index}" for index in range(2 * len(ripple_windows(sequence)))] + ["0"]
    lines = [f"vdda vdda {nodes[0]} pwl(" + "\n+ ".join(rows) + ")"]
    for index, (begin, stop) in enumerate(ripple_windows(sequence)):
        low, middle, high = nodes[2 * index], nodes[2 * index + 1], nodes[2 * index + 2]
        lines.append(f"vripple{index}_on {low} {middle} sin(0 {RIPPLE:g} {RIPPLE_HZ:g} {begin:.9g})")
        lines.append(f"vripple{index}_off {middle} {high} sin(0 {-RIPPLE:g} {RIPPLE_HZ:g} {stop:.9g})")
    lines.append("vphoto vphoto vdda 0")
    return lines


# FIGURES

def moved_figures(slopes, sequence):
    """Residual that each disturbance moves, in pA, from the integration slopes of the sequence.

    The quiet dark frame with a beam scales every slope. Each disturbed frame is compared with
    the quiet frame of the same ambient and timing.
    """
    if len(slopes) != len(sequence):
        raise measure.MeasureError(f"{len(slopes)} slopes for {len(sequence)} frames")
    if not all(math.isfinite(slope) for slope in slopes):
        raise measure.MeasureError("a slope is not finite")
    references = [(slope, item.lit.beam) for slope, item in zip(slopes, sequence)
                  if item.disturbance is None and item.lit.beam and not item.lit.ambient]
    if len(references) != 1:
        raise measure.MeasureError("the sequence needs exactly one quiet dark frame with a beam")
    reference, beam = references[0]
    if not reference > 0:
        raise measure.MeasureError(f"reference beam slope {reference:g} is not positive")

    def pa(slope):
        return slope / reference * beam * 1e12

    quiet = {}
    for slope, item in zip(slopes, sequence):
        if item.disturbance is None and not item.lit.beam:
            key = (item.lit.ambient, item.lit.frame)
            if key in quiet:
                raise measure.MeasureError(f"two quiet frames at {item.lit.ambient:g} A")
            quiet[key] = slope
    figures, moved = {}, {}
    for (ambient, _), slope in quiet.items():
        figures[f"residual_{ambient * 1e9:g}n_pa"] = pa(slope)
    for slope, item in zip(slopes, sequence):
        if item.disturbance is None:
            continue
        if item.lit.beam:
            raise measure.MeasureError("a disturbed frame carries a beam")
        key = (item.lit.ambient, item.lit.frame)
        if key not in quiet:
            raise measure.MeasureError(f"no quiet frame to compare the {item.disturbance} at "
                                       f"{item.lit.ambient:g} A with")
        name = f"{item.disturbance}_{item.lit.ambient * 1e9:g}n"
        if name in moved:
            raise measure.MeasureError(f"two {item.disturbance} frames at {item.lit.ambient:g} A")
        moved[name] = pa(slope - quiet[key])
    if not moved:
        raise measure.MeasureError("no disturbed frame in the sequence")
    for name, value in moved.items():
        figures[f"{name}_pa"] = abs(value)
    for name, value in moved.items():
        figures[f"{name}_signed_pa"] = value
    figures["worst_pa"] = measure.worst([abs(value) for value in moved.values()], "max")
    return figures


# BENCH

def run_corner(folder, header, netlist, code, sequence=SEQUENCE):
    lits = [item.lit for item in sequence]
    slopes = trim.simulate(folder, "supply", code, lits, header, netlist, supplies=supply_lines(sequence))
    figures = {"code": code}
    figures.update(moved_figures(slopes, sequence))
    return figures


def bench(_options):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (folder and header and netlist and corner):
        print("supply bench: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set",
              file=sys.stderr)
        return 2
    try:
        figures = run_corner(Path(folder), header, netlist, trim.recorded_code(corner))
    except (trim.TrimError, SupplyError, measure.MeasureError) as error:
        print(f"supply bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def main(argv=None):
    return bench_main(__doc__, bench, argv)


if __name__ == "__main__":
    sys.exit(main())
