"""Reruns the pixel benches at tt with simulator tolerances ten times tighter.

    python3 -m choral.tolerance [--out doc/tolerance.rst]

Each figure must move by less than a tenth of its margin to its row's limit (for efficiency, a
tenth of the points above 95); the record lists how far each one moved, and every run that failed.

ngspice does not converge to an operating point at the tight tolerances: gmin and source stepping
fail, also from a .nodeset of the converged point, and the transient fallback is refused by the
benches. So each tight run is two runs of the bench's own deck. The first takes the operating point
at the project's options and prints every node voltage; the second holds the tight options, takes
those voltages as .ic, and starts the transient from them (uic). Two tight sets are run: all four
tolerances ten times tighter (tight), and all but abstol (tight-relative).
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import trim
from .phases import SOURCE_OHMS
from .post import operating_point_fell_back

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("memorize", "trim", "mismatch")
TIGHTENED = ("reltol", "abstol", "vntol", "chgtol")
NODE_VOLTAGE = re.compile(r"^\s*([^\s=]+) = ([-+0-9.eE]+)\s*$")
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")


class ToleranceError(RuntimeError):
    """A tight run that failed or could not be read."""


def tighten(options, factor=10.0, names=TIGHTENED):
    """The options line with each named tolerance divided by factor; each must be present once."""
    def replace(match):
        return f"{match.group(1)}={float(match.group(2)) / factor:g}"
    tightened = options
    for name in names:
        tightened, count = re.subn(rf"\b({name})=([0-9.eE+-]+)", replace, tightened)
        if count != 1:
            raise ValueError(f"{name} appears {count} times in the options {options!r}")
    return tightened


def allowed_move(value, spec):
    """A tenth of the figure's margin to its limit; nothing where the limit is missed or met exactly."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    if not margins:
        raise ValueError(f"row {spec.get('name')} has no limit")
    return max(0.0, min(margins)) / 10


# TWO-STEP RUNS

def initial_conditions(op_log):
    """.ic lines from the node voltages that `print all` wrote after `op`.

    Branch currents and the internal nodes of devices (names with '#') are left out; ngspice
    computes those itself. A log with no node voltage fails."""
    lines = []
    for line in op_log.splitlines():
        match = NODE_VOLTAGE.match(line)
        if not match:
            continue
        name = match.group(1)
        if "#" in name or name.startswith(("i(", "@")):
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        lines.append(f".ic v({name})={match.group(2)}")
    if not lines:
        raise ToleranceError("the operating point printed no node voltage")
    return "\n".join(lines) + "\n"


def op_deck(deck):
    """The deck with its control block replaced by an operating point that prints every node."""
    start, end = deck.find(".control"), deck.find(".endc")
    if start < 0 or end < start:
        raise ToleranceError("the deck has no .control block")
    return deck[:start] + ".control\nset width=1000\nop\nprint all\n.endc" + deck[end + len(".endc"):]


def uic_deck(deck, ic_file):
    """The deck with the initial conditions included and its one .tran started from them (uic)."""
    tran = re.compile(r"(?mi)^(\.tran\s.*?)\s*$")
    if len(tran.findall(deck)) != 1:
        raise ToleranceError("the deck needs exactly one .tran line")
    return tran.sub(lambda match: f".include {ic_file}\n{match.group(1)} uic", deck)


def run_ngspice(folder, deck_name):
    """Run a deck in its folder; a failed run, an error or a fallback operating point fails."""
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{Path(deck_name).stem}.log").write_text(log)
    if result.returncode != 0 or trim.failed(log):
        causes = [line.split("TRAN:", 1)[-1].strip() for line in log.splitlines() if "too small" in line]
        cause = f" ({causes[0]})" if causes else ""
        raise ToleranceError(f"ngspice failed on {Path(folder).relative_to(ROOT) if Path(folder).is_relative_to(ROOT) else folder}/{deck_name}{cause}")
    if operating_point_fell_back(log):
        raise ToleranceError(f"the operating point of {Path(folder) / deck_name} fell back to a transient one")
    return log


def two_step(folder, op_text, tight_text):
    """Operating point from op_text, then tight_text's transient from it; returns the tight log."""
    folder = Path(folder)
    (folder / "op.sp").write_text(op_deck(op_text))
    (folder / "op.ic").write_text(initial_conditions(run_ngspice(folder, "op.sp")))
    (folder / "tight.sp").write_text(uic_deck(tight_text, "op.ic"))
    return run_ngspice(folder, "tight.sp")


def replace_once(text, old, new, where):
    if text.count(old) != 1:
        raise ToleranceError(f"{where} holds the options {old!r} {text.count(old)} times, not once")
    return text.replace(old, new)


# BENCHES

def printed_figures(text):
    return {match.group(1): float(match.group(2))
            for match in map(FIGURE.match, (line.strip() for line in text.splitlines())) if match}


def deck_figures(bench, source, folder, project, tight):
    """Figures of one run of a deck bench, run again in two steps at the tight options."""
    shutil.rmtree(folder, ignore_errors=True)
    # the deck and its netlist only: the project's run's table and logs must not be read again
    shutil.copytree(source, folder, ignore=shutil.ignore_patterns("*.dat", "*.log", "*.cmd"))
    spiceinit = source.parent.parent.parent.parent / "spice" / ".spiceinit"
    if spiceinit.is_file():
        shutil.copy(spiceinit, folder / ".spiceinit")
    deck = (folder / "run.sp").read_text()
    log = two_step(folder, deck, replace_once(deck, project, tight, folder / "run.sp"))
    (folder / "run.log").write_text(log)
    result = subprocess.run([sys.executable, "-m", "choral.post", bench, "--folder", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    figures = printed_figures(result.stdout)
    if result.returncode != 0 or not figures:
        raise ToleranceError(f"the post script of {bench} failed in {folder}")
    return figures


def trim_figures(source, folder, project, tight):
    """The trim bench's figures with every sequence run in two steps at the tight options."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(replace_once((source / "header.spice").read_text(), project, tight, header))
    netlist = source / "cells.spice"

    def run(run_root, name, code, frames, header_path, netlist_path):
        run_folder = Path(run_root) / name
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / ".spiceinit").write_text(trim.SPICEINIT)
        op_header = run_folder / "op_header.spice"
        op_header.write_text(replace_once(Path(header_path).read_text(), tight, project, header_path))
        two_step(run_folder, trim.deck_text(code, frames, op_header, netlist_path),
                 trim.deck_text(code, frames, header_path, netlist_path))
        return trim.read_slopes(run_folder, frames)

    try:
        return trim.trim_corner(folder, header, netlist, run=run)
    except trim.TrimError as error:
        raise ToleranceError(str(error)) from None


def search_folders(root):
    """(code, folder) of each search run below root: folders named search_NN only."""
    found = []
    for folder in sorted(Path(root).glob("search_*")):
        suffix = folder.name[len("search_"):]
        if folder.is_dir() and suffix.isdigit():
            found.append((int(suffix), folder))
    return found


def search_moves(source, out):
    """The search's residual at 2 nA at each code that both the project's search (source) and the
    tight one (out) simulated, in pA: (final code, [(code, normal, tight)]). The scale is the
    project's step between its final code and that code's neighbour (command.log) over the
    difference of their search slopes."""
    figures = printed_figures((source / "command.log").read_text())
    code, neighbour = int(figures["code"]), int(figures["neighbour"])
    normal = {searched: trim.read_slopes(folder, trim.SEARCH_FRAMES)[0]
              for searched, folder in search_folders(source)}
    if code not in normal or neighbour not in normal or normal[code] == normal[neighbour]:
        raise ToleranceError(f"the project's search in {source} did not simulate codes {code} and {neighbour}")
    scale = figures["step_pa"] / abs(normal[code] - normal[neighbour])
    moves = []
    for searched, folder in search_folders(out):
        if searched not in normal:
            continue
        log = folder / "tight.log"
        if not log.is_file() or trim.failed(log.read_text(errors="replace")):
            moves.append((searched, normal[searched] * scale, None))   # the tight run failed
            continue
        moves.append((searched, normal[searched] * scale, trim.read_slopes(folder, trim.SEARCH_FRAMES)[0] * scale))
    return code, moves


def search_lines(variant, final, moves, spec):
    """Record rows of the search's residuals: the final code is judged against a tenth of the
    trim residual's margin, the other codes by the sign that the search decides on."""
    lines = []
    for code, value, tight_value in moves:
        if tight_value is None:
            lines.append(f"   * - trim search\n     - residual at 2 nA, code {code}, pA\n     - {variant}\n"
                         f"     - {value:.4g}\n     - did not run\n     -\n     -\n     - no")
            continue
        moved = abs(tight_value - value)
        if code == final:
            allowed = allowed_move(abs(value) / 20, spec) * 20   # pA at 2 nA from % of 2 nA
            limit, verdict = f"{allowed:.3g}", moved < allowed
        else:
            limit, verdict = "same sign", (value > 0) == (tight_value > 0)
        lines.append(f"   * - trim search\n     - residual at 2 nA, code {code}, pA\n     - {variant}\n"
                     f"     - {value:.4g}\n     - {tight_value:.4g}\n     - {moved:.3g}\n"
                     f"     - {limit}\n     - {'yes' if verdict else 'no'}")
    return lines


def sigma(values):
    """Sample standard deviation (n - 1) of the samples' figures, as the sign-off takes it."""
    if len(values) < 2:
        raise ToleranceError("a sigma needs at least two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def bench_rows(bench, limits, project, tight, variant, workers=1):
    """Rows at tt from the project's run of the bench (build/signoff/choral.sim.BENCH) and from
    the same run again at the tight options. Returns {row: (normal or None, tight or None, error)}."""
    root = ROOT / "build" / "signoff" / f"choral.sim.{bench}" / "spec" / bench
    rows = {spec["name"]: spec["figure"].split(".")[1] for spec in limits
            if spec["figure"].split(".")[0] == bench and "tt" in spec.get("corners", ["tt"])}
    out = ROOT / "build" / "tolerance" / variant / bench
    normal, tight_figures, error = {}, {}, ""
    try:
        if bench == "mismatch":
            samples = sorted(root.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
            if not samples:
                raise ToleranceError(f"no mismatch samples in {root}")
            normal_samples = [printed_figures((sample / "post.log").read_text()) for sample in samples]
            normal = {name: sigma([figures[name] for figures in normal_samples]) for name in rows.values()}
            with ThreadPoolExecutor(max_workers=workers) as pool:
                tight_samples = list(pool.map(
                    lambda sample: deck_figures(bench, sample, out / sample.name, project, tight), samples))
            tight_figures = {name: sigma([figures[name] for figures in tight_samples]) for name in rows.values()}
        elif bench == "trim":
            normal = printed_figures((root / "tt" / "command.log").read_text())
            tight_figures = trim_figures(root / "tt", out, project, tight)
        else:
            normal = printed_figures((root / "tt" / "post.log").read_text())
            tight_figures = deck_figures(bench, root / "tt", out, project, tight)
    except (ToleranceError, FileNotFoundError, KeyError) as failure:
        error = str(failure)
    return {row: (normal.get(figure), tight_figures.get(figure), error) for row, figure in rows.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="doc/tolerance.rst")
    parser.add_argument("--workers", type=int, default=1,
                        help="simulations run at once, in the project's runs and in the tight ones")
    options = parser.parse_args(argv)

    text = (ROOT / "signoff" / "choral.toml").read_text()
    project = tomllib.loads(text)["spice"]["options"]
    variants = {
        "tight": tighten(project),
        "tight-relative": tighten(project, names=("reltol", "vntol", "chgtol")),
    }
    limits = tomllib.loads((ROOT / "signoff" / "choral.limits.toml").read_text())["spec"]

    lines = []
    for bench in BENCHES:
        # the project's own run at tt, whose decks the tight runs repeat
        subprocess.run(["signoff", "sim", "signoff/choral.toml", bench, "--corner", "tt",
                        "-j", str(options.workers)], cwd=ROOT)
        for variant, tight in variants.items():
            for row, (value, tight_value, error) in bench_rows(bench, limits, project, tight, variant, options.workers).items():
                spec = next(spec for spec in limits if spec["name"] == row)
                if value is None or tight_value is None:
                    reason = error or "no figure"
                    lines.append(f"   * - {bench}\n     - {row}\n     - {variant}\n     - "
                                 f"{'' if value is None else f'{value:.4g}'}\n     - did not run: {reason}\n"
                                 f"     -\n     -\n     - no")
                    continue
                allowed = allowed_move(value, spec)
                moved = abs(tight_value - value)
                verdict = "yes" if moved < allowed else "no"
                lines.append(f"   * - {bench}\n     - {row}\n     - {variant}\n     - {value:.4g}\n"
                             f"     - {tight_value:.4g}\n     - {moved:.3g}\n     - {allowed:.3g}\n"
                             f"     - {verdict}")
            if bench == "trim":
                # the search's own frames, which run where the judged sequence may not
                spec = next(spec for spec in limits if spec["name"] == "trim_residual")
                root = ROOT / "build" / "signoff" / "choral.sim.trim" / "spec" / "trim" / "tt"
                try:
                    final, moves = search_moves(root, ROOT / "build" / "tolerance" / variant / "trim")
                    lines += search_lines(variant, final, moves, spec)
                except (ToleranceError, trim.TrimError, FileNotFoundError, KeyError) as failure:
                    lines.append(f"   * - trim search\n     - residual at 2 nA, pA\n     - {variant}\n     -\n"
                                 f"     - did not run: {failure}\n     -\n     -\n     - no")

    header = f"""Simulator tolerance
===================

Generated by ``make tolerance`` (python3 -m choral.tolerance); do not edit. Each pixel bench ran
at tt on the extracted tile with the project's options ({project}). Each run was then repeated
in two steps: the operating point at the project's options, its node voltages taken as initial
conditions, and the transient from them (uic) with {variants["tight"]} (tight) or with
{variants["tight-relative"]} (tight-relative). ngspice does not converge to an operating point at
the tight options themselves. The trim bits are driven through {SOURCE_OHMS:g} ohm, as the phase
inputs are. The internal nodes of devices are not set by the initial
conditions. A figure must move by less than a tenth of its margin to its row's limit. For
mismatch_sigma both sigmas are the sample standard deviation of the same samples' figures. The rows
"trim search" compare the search's own frames at 2 nA, which run where the judged sequence may not:
the final code against a tenth of the trim residual's margin, the other codes by their sign.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Options
     - Figure
     - Tight
     - Moved
     - Tenth of margin
     - Within
"""
    (ROOT / options.out).write_text(header + "\n".join(lines) + "\n")
    print((ROOT / options.out).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
