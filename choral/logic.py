"""Self-checking Icarus bench of the frame sequencer.

    python3 -m choral.logic bench
        compiles rtl/sequencer.sv with the bench and its reference model under tests/logic, runs
        it in $SIGNOFF_DIR (build/logic by hand), keeps the log there and prints its figures
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from .command import bench_main

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "tests" / "logic" / "sequencer_model.sv",
           ROOT / "tests" / "logic" / "sequencer_bench.sv"]
TOP = "sequencer_bench"
FIGURES = ("mismatches", "unknown_outputs", "frames_checked")
FINISHED = re.compile(r"^sequencer bench finished at cycle \d+$")
TIMEOUT_S = 600


class LogicError(RuntimeError):
    """A bench that failed to build or run, or a log that does not hold its figures."""


def figures(text):
    """The three figures of a bench log, which must follow the bench's closing line."""
    lines = [line.strip() for line in text.splitlines()]
    ends = [index for index, line in enumerate(lines) if FINISHED.match(line)]
    if len(ends) != 1:
        raise LogicError("the bench's closing line is repeated" if ends else "the bench did not reach its end")
    results = {}
    for line in lines[ends[0] + 1:]:
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in FIGURES:
            continue
        if name in results:
            raise LogicError(f"{name} is printed twice")
        value = value.strip()
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{name} = {value!r} is not an integer")
        results[name] = int(value)
    missing = [name for name in FIGURES if name not in results]
    if missing:
        raise LogicError(f"no {', '.join(missing)} after the bench's closing line")
    stray = [line for line in lines[:ends[0]] if line.partition("=")[0].strip() in FIGURES]
    if stray:
        raise LogicError(f"a figure is printed before the bench's closing line: {stray[0]!r}")
    return results


def run(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image)]
    compile_command += [str(path) for path in SOURCES]
    try:
        compiled = subprocess.run(compile_command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise LogicError("iverilog is not on PATH") from None
    (folder / "iverilog.log").write_text(" ".join(compile_command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise LogicError(f"iverilog failed (see {folder / 'iverilog.log'})")

    # -n turns a $stop into an exit, so a bench that stops never waits at vvp's prompt
    try:
        simulated = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True,
                                   timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise LogicError("vvp is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp ran for more than {TIMEOUT_S} s") from None
    log = folder / "logic.log"
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise LogicError(f"vvp exited with {simulated.returncode} (see {log})")
    return figures(simulated.stdout)


def bench(_options):
    folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"
    try:
        results = run(folder)
    except LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {results[name]}")
    return 0


def main(argv=None):
    return bench_main(__doc__, bench, argv)


if __name__ == "__main__":
    sys.exit(main())
