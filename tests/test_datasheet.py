from pathlib import Path

import numpy as np
import pytest

from choral import datasheet

CASES = Path(__file__).resolve().parent / "cases"


def test_crossing_codes_come_from_the_trim_table():
    assert datasheet.crossing_codes(CASES / "crossings_codes.rst") == {"sf_cold": 5, "ss_low_rc": 9}


def test_a_record_without_a_trim_table_fails(tmp_path):
    text = (CASES / "crossings_codes.rst").read_text().split("\ntrim\n----")[0]
    (tmp_path / "record.rst").write_text(text)
    with pytest.raises(datasheet.RecordError):
        datasheet.crossing_codes(tmp_path / "record.rst")
    with pytest.raises(datasheet.RecordError):
        datasheet.crossing_codes(tmp_path / "missing.rst")


def test_printed_code_must_be_there_once(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("neighbour = 5\ncode = 4\ncode_at_corner = 6\n")
    assert datasheet.printed_code(log) == 4
    log.write_text("code = 4\ncode = 5\n")
    with pytest.raises(datasheet.RecordError):
        datasheet.printed_code(log)
    log.write_text("code = four\n")
    with pytest.raises(datasheet.RecordError):
        datasheet.printed_code(log)


def test_loop_gain_columns(tmp_path):
    frequency = np.logspace(0, 9, 20)
    gain = 60 - 20 * np.log10(frequency)
    phase = -90 * np.ones_like(frequency)
    np.savetxt(tmp_path / "loop.dat", np.column_stack([frequency, gain, frequency, phase]))
    read_frequency, read_gain, read_phase = datasheet.loop_gain(tmp_path / "loop.dat")
    assert read_gain[0] == pytest.approx(60) and read_gain[-1] == pytest.approx(-120)
    assert read_phase == pytest.approx(phase)
    np.savetxt(tmp_path / "short.dat", np.column_stack([frequency, gain]))
    with pytest.raises(datasheet.RecordError):
        datasheet.loop_gain(tmp_path / "short.dat")
    (tmp_path / "garbled.dat").write_text("1 2 x 4\n")
    with pytest.raises(datasheet.RecordError):
        datasheet.loop_gain(tmp_path / "garbled.dat")
