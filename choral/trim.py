"""Production trim of the dummy switch: a binary search on the sign of the residual.

    python3 -m choral.trim bench
        the sign-off command bench: searches the code on the short column at the corner that
        SIGNOFF_HEADER describes, then prints the code and the residuals at that code
    python3 -m choral.trim record [--corners tt ss ff] [--out spice/trim_codes.spice]
        runs the same search at each corner with the kit's corner library and writes the record
        of codes that the column and mismatch decks include

The search memorizes 2 nA of ambient with the beam off and tests one bit a step from the top,
keeping the bit while the residual is still positive (more dummy charge is needed). It then
keeps the better of the final code and its upper neighbour, so the error is at most half a step.
"""

import argparse
import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from . import measure
from .phases import EDGE, Frame
from .post import integration_slope, operating_point_fell_back
from .waveform import WaveformError, read

ROOT = Path(__file__).resolve().parent.parent
BITS = 4
TOP_CODE = 2**BITS - 1
SEARCH_AMBIENT = 2e-9
REFERENCE_BEAM = 2e-9
EFFICIENCY_AMBIENTS = (1e-9, 2e-9, 3e-9, 5e-9)
IDLE_AMBIENT = 2e-9
ACTIVE_ROW = 3
SPICEINIT = "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=12",
                       "set ngbehavior=hsa"]) + "\n"


class TrimError(RuntimeError):
    """A simulation of the search that failed or could not be read."""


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


# DECKS

def photocurrent_pwl(frames, frame=Frame()):
    """PWL of the selected row's photocurrent: ambient through each frame, beam while integrating."""
    points = [(0.0, frames[0][0])]
    for index, (ambient, beam) in enumerate(frames):
        start = index * frame.length
        if index and ambient != frames[index - 1][0]:
            points += [(start, frames[index - 1][0]), (start + EDGE, ambient)]
        if beam:
            points += [(start + frame.integrate_start, ambient),
                       (start + frame.integrate_start + EDGE, ambient + beam),
                       (start + frame.hold_start, ambient + beam),
                       (start + frame.hold_start + EDGE, ambient)]
    return " ".join(f"{time:.9g} {current:.6g}" for time, current in points)


def deck_text(code, frames, header, netlist, frame=Frame()):
    bits = [(code >> bit) & 1 for bit in range(BITS)]
    lines = [
        f"CHORAL trim: short column at code {code}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'column_short.spice'}",
        f".include {ROOT / 'benches' / 'phases.inc'}",
        f".include {ROOT / 'benches' / 'reference.inc'}",
        f".include {ROOT / 'benches' / 'idle_short.inc'}",
        f".param idle_ambient={IDLE_AMBIENT:g}",
        "vdda vdda 0 {vdd}",
        "vphoto vphoto 0 {vdd}",
        "vpd pd 0 0",
    ]
    lines += [f"vtrim{bit} trim{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(bits)]
    anodes = " ".join(f"x{row}" for row in range(ACTIVE_ROW + 1))
    lines += [
        "xcolumn vdda 0 iref pd ph_rst ph_sub ph_samp ph_selj ph_sel ph_sh trim0 trim1 trim2 trim3 out",
        f"+ {anodes} column_short",
        "cload out 0 1p",
        f"cphoto{ACTIVE_ROW} x{ACTIVE_ROW} vdda 50f",
        f"iphoto{ACTIVE_ROW} vphoto x{ACTIVE_ROW} pwl({photocurrent_pwl(frames, frame)})",
        f".tran 0.1u {len(frames) * frame.length:.9g}",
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


def simulate(folder, name, code, frames, header, netlist):
    """Run one deck and return the integration slope of each frame, in V/s."""
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "deck.sp").write_text(deck_text(code, frames, header, netlist))
    (run_folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_folder,
                            capture_output=True, text=True)
    (run_folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or failed(result.stdout + result.stderr):
        raise TrimError(f"ngspice failed on {run_folder / 'deck.sp'} (see ngspice.log)")
    if operating_point_fell_back(result.stdout + result.stderr):
        raise TrimError(f"the operating point of {run_folder / 'deck.sp'} fell back to a transient one")
    try:
        table = read(run_folder / "trim.dat", ["time", "v(out)"])
        return [integration_slope(table["time"], table["v(out)"], index) for index in range(len(frames))]
    except (WaveformError, measure.MeasureError) as error:
        raise TrimError(f"{run_folder}: {error}") from None


def trim_corner(folder, header, netlist):
    """Search the code at one corner and take the residuals at it. Returns the figures."""
    def evaluate(code):
        return simulate(folder, f"search_{code:02d}", code, [(SEARCH_AMBIENT, 0.0)], header, netlist)[0]

    code, neighbour, slopes = search(evaluate)
    frames = [(ambient, 0.0) for ambient in EFFICIENCY_AMBIENTS] + [(0.0, REFERENCE_BEAM)]
    final = simulate(folder, f"final_{code:02d}", code, frames, header, netlist)
    reference = final[-1]

    residuals = {ambient: measure.residual_pct(slope * REFERENCE_BEAM / ambient, reference)
                 for ambient, slope in zip(EFFICIENCY_AMBIENTS, final)}
    step = abs(slopes[code] - slopes[neighbour]) / reference * REFERENCE_BEAM
    figures = {
        "code": code,
        "code_margin": code_margin(code),
        "neighbour": neighbour,
        "step_pa": step * 1e12,
        "residual_2n_pa": residuals[SEARCH_AMBIENT] / 100 * SEARCH_AMBIENT * 1e12,
        "residual_2n_pct": abs(residuals[SEARCH_AMBIENT]),
        "efficiency_2n_pct": measure.efficiency_pct(residuals[SEARCH_AMBIENT]),
        "efficiency_min_pct": measure.worst([measure.efficiency_pct(value) for value in residuals.values()],
                                            "min"),
    }
    for ambient, residual in residuals.items():
        figures[f"efficiency_{ambient * 1e9:g}n_pct"] = measure.efficiency_pct(residual)
    return figures


# COMMANDS

def bench(_options):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("trim bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        figures = trim_corner(folder, header, netlist)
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
    cells = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not cells:
        print("trim record: no netlists in build/netlist (run make netlist)", file=sys.stderr)
        return 2
    codes = {}
    for name in options.corners:
        folder = ROOT / "build" / "trim" / name
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "cells.spice"
        netlist.write_text("".join(cell.read_text() for cell in cells))
        header = corner_header(corners[name], config["spice"]["options"], folder)
        try:
            figures = trim_corner(folder, header, netlist)
        except (TrimError, measure.MeasureError) as error:
            print(f"trim record {name}: {error}", file=sys.stderr)
            return 1
        codes[name] = figures["code"]
        print(f"{name}: " + ", ".join(f"{key} = {value:.4g}" for key, value in figures.items()))
    lines = ["* Generated by make trim (python3 -m choral.trim record); do not edit.",
             "* Trim codes found by the search at each corner, on the schematic short column."]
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
