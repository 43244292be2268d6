"""Production trim of the dummy switch: a binary search on the sign of the residual.

    python3 -m choral.trim bench
        the sign-off command bench: searches the code on the short column at 1.8 V, 27 C on the
        process that SIGNOFF_HEADER describes, as a tester would, then judges the residuals at
        that code at the corner's own supply and temperature. For the record it also searches
        at the corner itself.
    python3 -m choral.trim record [--corners tt ss ff] [--out spice/trim_codes.spice]
        runs the same search on each process with the kit's corner library and writes the
        record of codes that the column and mismatch decks include

The search memorizes 2 nA of ambient with the beam off and tests one bit a step from the top,
keeping the bit while the residual is still positive (more dummy charge is needed). It then
keeps the better of the final code and its upper neighbour, so the error is at most half a step.
Every simulated sequence starts from the operating point in power-down.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import measure
from .phases import EDGE, SOURCE_OHMS, Frame, sources_text, starts
from .post import SLOPE_GUARD, operating_point_fell_back
from .waveform import WaveformError, read

ROOT = Path(__file__).resolve().parent.parent
BITS = 4
TOP_CODE = 2**BITS - 1
SEARCH_VDD = 1.8
SEARCH_TEMP = 27
SEARCH_AMBIENT = 2e-9
REFERENCE_BEAM = 2e-9
EFFICIENCY_AMBIENTS = (1e-9, 2e-9, 3e-9, 5e-9)
LONG_AMBIENT = 1e-9
LONG_INTEGRATE = 255
IDLE_AMBIENT = 2e-9
ACTIVE_ROW = 1
SPICEINIT = "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=12",
                       "set ngbehavior=hsa"]) + "\n"


class TrimError(RuntimeError):
    """A simulation of the search that failed or could not be read."""


@dataclass(frozen=True)
class Lit:
    """One frame of the selected row: its ambient, the beam while integrating, and its timing."""

    ambient: float
    beam: float = 0.0
    frame: Frame = Frame()


SEARCH_FRAMES = [Lit(SEARCH_AMBIENT)]
JUDGED_FRAMES = ([Lit(ambient) for ambient in EFFICIENCY_AMBIENTS] + [Lit(0.0, REFERENCE_BEAM)]
                 + [Lit(LONG_AMBIENT, 0.0, Frame(integrate=LONG_INTEGRATE))])


# SEARCH

def search(evaluate):
    """Return (code, neighbour, residuals) for a residual that falls as the code rises."""
    residuals = {}

    def residual(code):
        if code not in residuals:
            residuals[code] = evaluate(code)
        return residuals[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if residual(trial) > 0:
            code = trial
    neighbour = code + 1 if code < TOP_CODE else code - 1
    best = min((code, neighbour), key=lambda candidate: abs(residual(candidate)))
    other = neighbour if best == code else code
    return best, other, residuals


def code_margin(code):
    return min(code, TOP_CODE - code)


def recorded_code(corner, record=ROOT / "spice" / "trim_codes.spice"):
    """The code that make trim recorded for a corner's process."""
    record = Path(record)
    if not record.is_file():
        raise TrimError(f"{record}: no trim record")
    found = re.findall(rf"\btrim_code_{re.escape(corner)}=(\d+)\b", record.read_text())
    if len(found) != 1:
        raise TrimError(f"{record} holds {len(found)} codes for corner {corner}")
    code = int(found[0])
    if code > TOP_CODE:
        raise TrimError(f"{record}: code {code} for corner {corner} is beyond {TOP_CODE}")
    return code


def check_record(code, corner, record=ROOT / "spice" / "trim_codes.spice"):
    """Compare a code searched at 1.8 V, 27 C with the record's code for the same corner, which the
    frame, mismatch, sleep-read and supply benches take. Returns the recorded code, or None where
    the record has no code for the corner (a crossing); a differing code or a missing record raises."""
    record = Path(record)
    if not record.is_file():
        raise TrimError(f"{record}: no trim record")
    if not re.search(rf"\btrim_code_{re.escape(corner)}=", record.read_text()):
        return None
    recorded = recorded_code(corner, record)
    if recorded != code:
        raise TrimError(f"the search found code {code} on {corner}'s process, the record holds {recorded}: "
                        "run make trim")
    return recorded


# FIGURES

def judged_figures(slopes, frames=JUDGED_FRAMES):
    """Residual figures from the integration slopes of the judged frames (V/s at OUT).

    The dark frame with the beam is the reference: a residual slope over it, times the beam,
    is the residual current, which is then taken as a share of each frame's own ambient.
    """
    if len(slopes) != len(frames):
        raise measure.MeasureError(f"{len(slopes)} slopes for {len(frames)} frames")
    references = [slope for slope, lit in zip(slopes, frames) if lit.beam and not lit.ambient]
    if len(references) != 1:
        raise measure.MeasureError("the judged frames need exactly one dark frame with a beam")
    reference, beam = references[0], next(lit.beam for lit in frames if lit.beam and not lit.ambient)
    figures, efficiencies = {}, []
    for slope, lit in zip(slopes, frames):
        if lit.beam:
            continue
        residual = measure.residual_pct(slope * beam / lit.ambient, reference)
        long = lit.frame.integrate != Frame().integrate
        name = f"{lit.ambient * 1e9:g}n" + ("_long" if long else "")
        figures[f"efficiency_{name}_pct"] = measure.efficiency_pct(residual)
        efficiencies.append(measure.efficiency_pct(residual))
        if lit.ambient == SEARCH_AMBIENT and not long:
            figures["residual_2n_pa"] = residual / 100 * SEARCH_AMBIENT * 1e12
            figures["residual_2n_pct"] = abs(residual)
            figures["efficiency_2n_pct"] = measure.efficiency_pct(residual)
    if "residual_2n_pct" not in figures:
        raise measure.MeasureError("no 2 nA frame among the judged frames")
    figures["efficiency_min_pct"] = measure.worst(efficiencies, "min")
    return figures


def step_pa(search_slopes, code, neighbour, reference):
    """Residual step between the final code and its neighbour, in pA of memorized current."""
    return abs(search_slopes[code] - search_slopes[neighbour]) / reference * REFERENCE_BEAM * 1e12


# DECKS

def photocurrent_pwl(frames):
    """PWL of the selected row's photocurrent: each frame's ambient, and its beam while integrating."""
    points = [(0.0, frames[0].ambient)]
    for index, (start, lit) in enumerate(zip(starts([lit.frame for lit in frames])[0], frames)):
        if index and lit.ambient != frames[index - 1].ambient:
            points += [(start, frames[index - 1].ambient), (start + EDGE, lit.ambient)]
        if lit.beam:
            points += [(start + lit.frame.integrate_start, lit.ambient),
                       (start + lit.frame.integrate_start + EDGE, lit.ambient + lit.beam),
                       (start + lit.frame.hold_start, lit.ambient + lit.beam),
                       (start + lit.frame.hold_start + EDGE, lit.ambient)]
    return " ".join(f"{time:.9g} {current:.6g}" for time, current in points)


def bit_sources(code):
    """The trim bits of a code as static sources behind SOURCE_OHMS, as the phase inputs are driven."""
    lines = []
    for bit in range(BITS):
        lines += [f"vtrim{bit} trim{bit}_source 0 {{{(code >> bit) & 1}*vdd}}",
                  f"rtrim{bit} trim{bit}_source trim{bit} {SOURCE_OHMS:g}"]
    return lines


SUPPLIES = ("vdda vdda 0 {vdd}", "vphoto vphoto 0 {vdd}")


def deck_text(code, frames, header, netlist, supplies=SUPPLIES):
    """The short column at one code through a sequence of frames; supplies are the source lines
    of VDDA and the photodiode rail."""
    _, end = starts([lit.frame for lit in frames])
    lines = [
        f"CHORAL trim: short column at code {code}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'column_short.spice'}",
        f".include {ROOT / 'benches' / 'reference.inc'}",
        f".include {ROOT / 'benches' / 'idle_short.inc'}",
        f".param idle_ambient={IDLE_AMBIENT:g}",
        *supplies,
        sources_text([lit.frame for lit in frames]).rstrip("\n"),
    ]
    lines += bit_sources(code)
    anodes = " ".join([f"x{row}" for row in range(ACTIVE_ROW + 1)] + [f"xn{row}" for row in range(ACTIVE_ROW + 1)])
    lines += [
        "xcolumn vdda 0 iref pd ph_rst ph_sub ph_samp ph_selj ph_sel ph_sh trim0 trim1 trim2 trim3 out",
        f"+ {anodes} vrst column_short",
        "cload out 0 1p",
        f"cphoto{ACTIVE_ROW} x{ACTIVE_ROW} vdda 50f",
        f"iphoto{ACTIVE_ROW} vphoto x{ACTIVE_ROW} pwl({photocurrent_pwl(frames)})",
        f".tran 0.1u {end:.9g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(out)",
        "run",
        "wrdata trim.dat v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def failed(log):
    """True where ngspice reports an error or an aborted analysis."""
    for line in log.lower().splitlines():
        stripped = line.strip()
        if stripped.startswith("error") or "aborted" in stripped or "fatal" in stripped:
            return True
    return False


def frame_slopes(time, signal, frames):
    """Integration slope of each frame of a sequence, in V/s."""
    slopes = []
    for start, lit in zip(starts([lit.frame for lit in frames])[0], frames):
        slopes.append(measure.slope(time, signal, start + lit.frame.integrate_start + SLOPE_GUARD[0],
                                    start + lit.frame.hold_start - SLOPE_GUARD[1]))
    return slopes


def simulate(folder, name, code, frames, header, netlist, supplies=SUPPLIES):
    """Run one deck and return the integration slope of each frame, in V/s."""
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "deck.sp").write_text(deck_text(code, frames, header, netlist, supplies))
    (run_folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_folder,
                            capture_output=True, text=True)
    (run_folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or failed(result.stdout + result.stderr):
        raise TrimError(f"ngspice failed on {run_folder / 'deck.sp'} (see ngspice.log)")
    if operating_point_fell_back(result.stdout + result.stderr):
        raise TrimError(f"the operating point of {run_folder / 'deck.sp'} fell back to a transient one")
    return read_slopes(run_folder, frames)


def read_slopes(run_folder, frames):
    """Integration slope of each frame from a run's table; a missing or garbled table fails."""
    try:
        table = read(Path(run_folder) / "trim.dat", ["time", "v(out)"])
        return frame_slopes(table["time"], table["v(out)"], frames)
    except (WaveformError, measure.MeasureError) as error:
        raise TrimError(f"{run_folder}: {error}") from None


def at_search_conditions(header_text):
    """The corner's header with its supply and temperature set to the tester's 1.8 V, 27 C."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {SEARCH_TEMP}", header_text)
    text, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={SEARCH_VDD}", text)
    if temps != 1 or supplies != 1:
        raise TrimError(f"the header sets the temperature {temps} and the supply {supplies} times, not once")
    return text


def search_code(folder, prefix, header, netlist, run=None):
    """The search on one header; run simulates a sequence (simulate unless given)."""
    run = run or simulate

    def evaluate(code):
        return run(folder, f"{prefix}_{code:02d}", code, SEARCH_FRAMES, header, netlist)[0]
    return search(evaluate)


def trim_corner(folder, header, netlist, run=None):
    """Search the code at 1.8 V, 27 C, judge it at the corner, and search at the corner for the record.
    run simulates one sequence: simulate unless given (the tolerance study passes its own)."""
    run = run or simulate
    header = Path(header)
    search_header = Path(folder) / "search_header.spice"
    search_header.write_text(at_search_conditions(header.read_text()))
    same = search_header.read_text().strip() == header.read_text().strip()
    with ThreadPoolExecutor(max_workers=2) as pool:
        searched = pool.submit(search_code, folder, "search", search_header, netlist, run)
        at_corner = None if same else pool.submit(search_code, folder, "corner_search", header, netlist, run)
        code, neighbour, slopes = searched.result()
        corner_code, corner_neighbour, corner_slopes = (code, neighbour, slopes) if same else at_corner.result()
    final = run(folder, f"final_{code:02d}", code, JUDGED_FRAMES, header, netlist)

    figures = {"code": code, "code_margin": code_margin(code), "neighbour": neighbour,
               "code_at_corner": corner_code}
    # the step is taken where both of its slopes and the reference beam were simulated
    reference = next(slope for slope, lit in zip(final, JUDGED_FRAMES) if lit.beam)
    figures["step_pa"] = step_pa(corner_slopes, corner_code, corner_neighbour, reference)
    figures.update(judged_figures(final))
    return figures


# COMMANDS

def bench(_options):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("trim bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        figures = trim_corner(folder, header, netlist)
        if check_record(figures["code"], corner) is None:
            print(f"trim bench: the record has no code for corner {corner!r}; not compared", file=sys.stderr)
    except (TrimError, measure.MeasureError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    (Path(folder) / "trim_result.json").write_text(json.dumps(figures, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def corner_header(corner, options_line, folder):
    """A model header for one corner of the locked limits, from the kit's corner library."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") \
        / "libs.tech" / "combined" / "sky130.lib.spice"
    text = "\n".join([
        f"* {corner['name']}",
        f".lib {library} {corner['process']}",
        f".option {options_line}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]) + "\n"
    path = Path(folder) / "header.spice"
    path.write_text(text)
    return path


def record(options):
    limits = tomllib.loads((ROOT / "signoff" / "choral.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff" / "choral.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    # the column blocks from their schematics, the tile from its extraction, as the benches have them
    extracted = ROOT / "build" / "extracted" / "pixel_tile.spice"
    cells = [path for path in sorted((ROOT / "build" / "netlist").glob("*.spice"))
             if path.stem not in ("pixel", "pixel_tile")] + [extracted]
    missing = [str(path) for path in cells if not path.is_file()]
    if len(cells) < 2 or missing:
        print(f"trim record: missing netlists {missing or 'in build/netlist'} (run make netlist extract)",
              file=sys.stderr)
        return 2
    codes = {}
    for name in options.corners:
        folder = ROOT / "build" / "trim" / name
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "cells.spice"
        netlist.write_text("".join(cell.read_text() for cell in cells))
        header = corner_header(corners[name], config["spice"]["options"], folder)
        search_header = folder / "search_header.spice"
        try:
            search_header.write_text(at_search_conditions(header.read_text()))
            code, _, _ = search_code(folder, "search", search_header, netlist)
        except (TrimError, measure.MeasureError) as error:
            print(f"trim record {name}: {error}", file=sys.stderr)
            return 1
        codes[name] = code
        print(f"{name}: code = {code}")
    lines = ["* Generated by make trim (python3 -m choral.trim record); do not edit.",
             f"* Trim codes found by the search at {SEARCH_VDD} V, {SEARCH_TEMP} C on each process,"
             " on the short column with the extracted tile."]
    lines.append(".param " + " ".join(f"trim_code_{name}={code}" for name, code in codes.items()))
    Path(options.out).write_text("\n".join(lines) + "\n")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench")
    recorder = commands.add_parser("record")
    recorder.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    recorder.add_argument("--out", default=str(ROOT / "spice" / "trim_codes.spice"))
    options = parser.parse_args(argv)
    return bench(options) if options.command == "bench" else record(options)


if __name__ == "__main__":
    sys.exit(main())
