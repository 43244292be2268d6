import datetime
from pathlib import Path

import pytest

from choral import results

CASES = Path(__file__).resolve().parent / "cases"
WHEN = datetime.datetime(2026, 12, 22)


def test_datasheet_rows_carry_their_trim_and_source():
    text = results.sheet_section((CASES / "results_table.md").read_text(), "SIGNOFF OPEN", WHEN,
                                 results.row_names())
    rows = text.split("   * - ")[1:]
    assert rows[1].splitlines()[0] == "trim_residual"
    assert "     - 0.4099 %" in rows[1] and "     - after trim" in rows[1] and "     - ff" in rows[1]
    assert rows[2].splitlines()[0] == "wake"
    assert "     - 1.151 us" in rows[2] and "     - extracted tile, column blocks on schematics, one tile" in rows[2] and "     - ss" in rows[2]
    assert rows[3].splitlines()[0] == "model_agreement"
    assert "     - none" in rows[3] and "     - not measured" in rows[3]


def test_an_unknown_row_or_a_short_line_fails():
    table = (CASES / "results_table.md").read_text()
    with pytest.raises(ValueError):
        results.sheet_section(table.replace("Wake-up from power-down", "Wake from power-down"),
                              "SIGNOFF OPEN", WHEN, results.row_names())
    with pytest.raises(ValueError):
        results.sheet_section(table.replace("| 1.0083 ", ""), "SIGNOFF OPEN", WHEN, results.row_names())


def test_every_locked_row_has_a_source():
    assert set(results.row_names().values()) <= set(results.SOURCES)
