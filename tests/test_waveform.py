from pathlib import Path

import numpy as np
import pytest

from choral.waveform import WaveformError, read

CASES = Path(__file__).parent / "cases"


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_reads_named_columns(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_table(tmp_path / "t.dat", ["time", "v(out)", "i(vdda)"], [time, 2 * time, -time])
    table = read(tmp_path / "t.dat", ["time", "v(out)"])
    assert table["v(out)"][-1] == pytest.approx(2e-6)
    assert table["i(vdda)"][-1] == pytest.approx(-1e-6)


@pytest.mark.parametrize("case", ["garbled_value.dat", "ragged_row.dat", "time_backwards.dat",
                                  "empty.dat", "not_finite.dat"])
def test_garbled_tables_fail(case):
    with pytest.raises(WaveformError):
        read(CASES / case)


def test_missing_column_fails():
    with pytest.raises(WaveformError, match="missing"):
        read(CASES / "missing_column.dat", ["time", "v(out)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read(tmp_path / "absent.dat")
