"""Copies the table of a sign-off run into the README, between its results markers.

    python3 -m choral.results [--table PATH] [--log build/signoff.log] [--readme README.md]

The table is the one that `signoff run` leaves (spec/table.md); the log gives the verdict.
"""

import argparse
import datetime
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"


def find_table():
    candidates = [path for path in ROOT.glob("build/signoff/**/spec/table.md") if ".sim." not in str(path)]
    candidates += [path for path in [ROOT / "spec" / "table.md"] if path.is_file()]
    if not candidates:
        raise FileNotFoundError("no spec/table.md from a signoff run")
    return max(candidates, key=lambda path: path.stat().st_mtime)


def section(table_text, verdict, when):
    return "\n".join([
        BEGIN,
        f"Copied by `python3 -m choral.results` from the table of `signoff run signoff/choral.toml` of",
        f"{when:%Y-%m-%d}, verdict {verdict}. Every pixel is the extracted 2x2 tile; the column blocks",
        "are simulated from their schematics, which the sign-off still calls \"on the schematic\". Rows",
        "not built yet are listed in `signoff/pending`.",
        "",
        table_text.strip(),
        END,
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--table")
    parser.add_argument("--log", default=str(ROOT / "build" / "signoff.log"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    options = parser.parse_args(argv)

    table = Path(options.table) if options.table else find_table()
    lines = Path(options.log).read_text().strip().splitlines()
    verdict = " ".join(lines[-1].split()[:2]) if lines else ""
    if not verdict.startswith("SIGNOFF "):
        print(f"results: the log {options.log} does not end in a verdict", file=sys.stderr)
        return 1
    when = datetime.datetime.fromtimestamp(table.stat().st_mtime)
    readme = Path(options.readme)
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print(f"results: {readme} has no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + section(table.read_text(), verdict, when) + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
