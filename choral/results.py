"""Copies the table of a sign-off run into the README and the datasheet, between their results markers.

    python3 -m choral.results [--table PATH] [--log build/signoff.log] [--readme README.md]
                              [--datasheet doc/datasheet.rst]

The table is the one that `signoff run` leaves (spec/table.md); the log gives the verdict. The
datasheet's table adds, for each row, whether its figure is taken before or after trim and what it
is simulated on.
"""

import argparse
import datetime
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"
SHEET_BEGIN = ".. results:begin"
SHEET_END = ".. results:end"

# ROW SOURCES
# (trim, what the figure is simulated on) for each row
EXTRACTED = "extracted tile, column blocks on schematics"
SOURCES = {
    "efficiency": ("after trim", EXTRACTED),
    "trim_residual": ("after trim", EXTRACTED),
    "trim_code_margin": ("the search", EXTRACTED),
    "efficiency_stretch": ("after trim", EXTRACTED),
    "mismatch_sigma": ("after trim (recorded code)", EXTRACTED + ", mismatch samples"),
    "memorize_settle": ("code 0", EXTRACTED),
    "wake": ("code 0", EXTRACTED + ", one tile"),
    "buffer_phase_margin": ("no pixel", "schematic"),
    "vrst_phase_margin": ("idle pixels", EXTRACTED),
    "swing": ("code 0", EXTRACTED),
    "swing_linearity": ("code 0", EXTRACTED),
    "active_current": ("after trim (recorded code)", EXTRACTED + ", full column, sequencer RTL in d_cosim"),
    "powerdown_current": ("code 0", EXTRACTED + ", full column"),
    "column_function": ("after trim (recorded code)", EXTRACTED + ", full column, sequencer RTL in d_cosim"),
    "frame_function": ("after trim (recorded code)", EXTRACTED + ", full column, sequencer RTL in d_cosim"),
    "sleep_read_error": ("after trim (recorded code)", EXTRACTED + ", short column, sequencer RTL in d_cosim"),
    "supply_step_1n": ("after trim (recorded code)", EXTRACTED + ", short column"),
    "supply_step_2n": ("after trim (recorded code)", EXTRACTED + ", short column"),
    "supply_ripple_1n": ("after trim (recorded code)", EXTRACTED + ", short column"),
    "supply_ripple_2n": ("after trim (recorded code)", EXTRACTED + ", short column"),
    "model_agreement": ("after trim (recorded code)", "model against the extracted tile"),
    "logic_mismatches": ("no pixel", "RTL in Icarus"),
    "logic_unknowns": ("no pixel", "RTL in Icarus"),
    "logic_frames": ("no pixel", "RTL in Icarus"),
    "flow_violations": ("no pixel", "routed sequencer (OpenROAD)"),
    "flow_slack_slow": ("no pixel", "routed sequencer with its parasitics"),
    "flow_slack_fast": ("no pixel", "routed sequencer with its parasitics"),
    "flow_derate": ("no pixel", "routed sequencer"),
}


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
        "are simulated from their schematics, which the sign-off still calls \"on the schematic\". Items",
        "still open are listed in `signoff/pending`.",
        "",
        table_text.strip(),
        END,
    ])


def row_names(limits=ROOT / "signoff" / "choral.limits.toml", config=ROOT / "signoff" / "choral.toml"):
    """{about: name} of every row, locked or the project's own."""
    names = {}
    for path in (limits, config):
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            names[spec["about"].strip()] = spec["name"]
    return names


def table_rows(table_text):
    """Cells of each row of a markdown table, header and rule left out."""
    rows = []
    for line in table_text.strip().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"a table row with {len(cells)} cells: {line!r}")
        rows.append(cells)
    return rows


def sheet_section(table_text, verdict, when, names):
    """The datasheet's results table as an RST list-table; every row must have a known source."""
    lines = [
        SHEET_BEGIN,
        "",
        f"Copied by ``python3 -m choral.results`` from ``signoff run signoff/choral.toml`` of",
        f"{when:%Y-%m-%d}, verdict {verdict}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Worst",
        "     - Corner",
        "     - Trim",
        "     - Simulated on",
        "     - Status",
    ]
    for about, limit, worst, unit, where, _, _, status in table_rows(table_text):
        if about not in names:
            raise ValueError(f"no row of the limits has the text {about[:60]!r}")
        name = names[about]
        if name not in SOURCES:
            raise ValueError(f"row {name} has no source in choral.results.SOURCES")
        trim, simulated = SOURCES[name]
        lines += [f"   * - {name}", f"     - {limit} {unit}", f"     - {worst} {unit}" if worst else "     - none",
                  f"     - {where}", f"     - {trim}", f"     - {simulated}", f"     - {status}"]
    lines += ["", SHEET_END]
    return "\n".join(lines)


def replace_between(path, begin, end, section_text):
    text = Path(path).read_text()
    if begin not in text or end not in text:
        raise ValueError(f"{path} has no results markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    Path(path).write_text(head + section_text + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--table")
    parser.add_argument("--log", default=str(ROOT / "build" / "signoff.log"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    options = parser.parse_args(argv)

    table = Path(options.table) if options.table else find_table()
    lines = Path(options.log).read_text().strip().splitlines()
    verdict = " ".join(lines[-1].split()[:2]) if lines else ""
    if not verdict.startswith("SIGNOFF "):
        print(f"results: the log {options.log} does not end in a verdict", file=sys.stderr)
        return 1
    when = datetime.datetime.fromtimestamp(table.stat().st_mtime)
    try:
        replace_between(options.readme, BEGIN, END, section(table.read_text(), verdict, when))
        replace_between(options.datasheet, SHEET_BEGIN, SHEET_END,
                        sheet_section(table.read_text(), verdict, when, row_names()))
    except ValueError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
