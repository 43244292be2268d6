"""Runs the shortest bench of each block at the crossings outside the signed-off corners.

    python3 -m choral.crossings [--out doc/crossings.rst]

The crossings are the skew corners at 1.62 V and both temperature ends, fast and hot at low
supply, and slow transistors with low resistors and capacitors. The record lists every figure
each bench printed, met or not, and flags every crossing where the wake bench's VRST is not yet
within 1 mV when the frame's precharge ends.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .phases import CLOCK, PRECHARGE, WAKE

ROOT = Path(__file__).resolve().parent.parent
NAME = "choral-crossings"
CROSSINGS = [
    # name, process, vdd, temp, res and cap
    ("sf_cold", "sf", 1.62, 0, None),
    ("sf_hot", "sf", 1.62, 70, None),
    ("fs_cold", "fs", 1.62, 0, None),
    ("fs_hot", "fs", 1.62, 70, None),
    ("ff_low_supply", "ff", 1.62, 70, "low"),
    ("ss_low_rc", "ss", 1.62, 0, "low"),
]
BENCHES = ("swing", "buffer", "vrst", "memorize", "wake", "trim")
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")
US = 1e-6


def config_text():
    text = (ROOT / "signoff" / "choral.toml").read_text()
    corners = []
    for name, process, vdd, temp, passives in CROSSINGS:
        corners.append(f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}')
        if passives:
            corners[-1] += f'\nres = "{passives}"\ncap = "{passives}"'
    return f'name = "{NAME}"\n' + text.split("\n[[bench]]", 1)[0] + "\n\n" + "\n\n".join(corners) \
        + "\n\n[[bench]]" + text.split("\n[[bench]]", 1)[1]


def figures(bench, corner):
    folder = ROOT / "build" / "signoff" / f"{NAME}.sim.{bench}" / "spec" / bench / corner
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def run_bench(config, bench):
    """Figures of one bench at every crossing; a missed row still gives its figures. Each run
    empties the bench's folder, so the figures are read straight after it."""
    results = {}
    for corner, *_ in CROSSINGS:
        subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner], cwd=ROOT,
                       capture_output=True, text=True)
        results[corner] = figures(bench, corner)
    return bench, results


def vrst_checks(wake_runs):
    """(crossing, recovery in us or None, margin to the end of precharge in us or None, met) for
    every crossing, from the wake bench's VRST recovery. A crossing with no figure is not met."""
    precharge_end = (WAKE + PRECHARGE) * CLOCK / US
    checks = []
    for corner, *_ in CROSSINGS:
        recovery = wake_runs.get(corner, {}).get("vrst_recover_us")
        if recovery is None:
            checks.append((corner, None, None, False))
        else:
            checks.append((corner, recovery, precharge_end - recovery, recovery <= precharge_end))
    return checks


def vrst_lines(checks):
    lines = [
        "",
        "VRST after wake",
        "---------------",
        "",
        "Precharge sets each pixel's memory gate and integration node to VRST, so VRST must be",
        f"within 1 mV of its level when precharge ends, {WAKE} cycles of wake and {PRECHARGE} of "
        f"precharge ({(WAKE + PRECHARGE) * CLOCK / US:g} us)",
        "after PD falls. The recovery is the wake bench's vrst_recover_us, with the full column's idle",
        "load on VRST.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - VRST within 1 mV, us after wake",
        "     - End of wake, us",
        "     - End of precharge, us",
        "     - Margin, us",
        "     - Within 1 mV when precharge ends",
    ]
    for corner, recovery, margin, met in checks:
        lines += [f"   * - {corner}",
                  f"     - {recovery:.3g}" if recovery is not None else "     - no figure",
                  f"     - {WAKE * CLOCK / US:g}",
                  f"     - {(WAKE + PRECHARGE) * CLOCK / US:g}",
                  f"     - {margin:.3g}" if margin is not None else "     -",
                  "     - yes" if met else "     - NO"]
    missed = [corner for corner, _, _, met in checks if not met]
    if missed:
        lines += ["", f"VRST is not within 1 mV when precharge ends at: {', '.join(missed)}."]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--workers", type=int, default=1)
    options = parser.parse_args(argv)

    config = ROOT / "build" / "crossings" / f"{NAME}.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(config_text())
    # concurrent runs of one configuration share its build folder, so the default is one worker
    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        runs = dict(pool.map(lambda bench: run_bench(config.relative_to(ROOT), bench), BENCHES))

    lines = [
        "Crossings",
        "=========",
        "",
        "Generated by ``make crossings`` (python3 -m choral.crossings); do not edit. Each block's",
        "shortest bench ran once at each crossing below, outside CI, with the pixel tile extracted and",
        "the column blocks on their schematics. The trim bench searches its code at 1.8 V, 27 C on the",
        "crossing's process and judges it at the crossing's own supply and temperature. Every figure",
        "that a bench printed is listed, met or not; an empty cell is a run that gave no figure.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process, VDDA, temperature, passives",
    ]
    lines += [f"   * - {name}\n     - {process}, {vdd} V, {temp} C, {passives or 'nominal'}"
              for name, process, vdd, temp, passives in CROSSINGS]
    for bench in BENCHES:
        names = sorted({key for corner in runs[bench].values() for key in corner})
        lines += ["", bench, "-" * len(bench), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Figure"] + [f"     - {corner}" for corner, *_ in CROSSINGS]
        for name in names:
            lines.append(f"   * - {name}")
            for corner, *_ in CROSSINGS:
                value = runs[bench][corner].get(name)
                lines.append(f"     - {value:.4g}" if value is not None else "     -")
        failed = [corner for corner, *_ in CROSSINGS if not runs[bench][corner]]
        if failed:
            lines += ["", f"The {bench} bench gave no figure at: {', '.join(failed)}."]
    lines += vrst_lines(vrst_checks(runs["wake"]))
    (ROOT / options.out).write_text("\n".join(lines) + "\n")
    print((ROOT / options.out).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
