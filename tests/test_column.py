import numpy as np
import pytest

from choral import column
from choral.phases import Frame

from test_waveform import write_table


def frame_table(slope, supply=-20e-6, clip=None, frame=Frame(), points_per_us=20):
    """One frame's OUT: a reset level, a ramp while integrating, held to the frame's end."""
    time = np.linspace(0, frame.length, int(frame.length * 1e6 * points_per_us) + 1)
    ramp = np.clip(time - frame.integrate_start, 0, frame.hold_start - frame.integrate_start)
    out = 0.35 + slope * ramp
    if clip is not None:
        out = np.minimum(out, clip)
    return {"time": time, column.OUT: out, column.INT: out + 0.6, column.SUPPLY: np.full_like(time, supply)}


def test_signal_error_and_supply():
    tables = {"ambient": frame_table(0.97 * 8750, -19e-6), "dark": frame_table(8750, -20e-6),
              "half": frame_table(4375, -21e-6)}
    figures = column.figures(tables)
    assert figures["signal_error_pct"] == pytest.approx(3.0, abs=0.05)
    assert figures["active_ua"] == pytest.approx(20.0)
    assert figures["step_dark_mv"] == pytest.approx(8750 * 38e-6 * 1e3, rel=1e-3)
    assert figures["step_half_mv"] == pytest.approx(4375 * 38e-6 * 1e3, rel=1e-3)


def test_frames_are_taken_by_name_not_by_order():
    tables = {"half": frame_table(4375), "ambient": frame_table(1.04 * 8750), "dark": frame_table(8750)}
    assert column.figures(tables)["signal_error_pct"] == pytest.approx(4.0, abs=0.05)


def test_a_clipped_pair_of_frames_is_caught():
    # ambient and dark frames clip alike at 0.25 V above reset; the half beam shows it
    tables = {name: frame_table(slope, clip=0.35 + 0.25) for name, slope in
              (("ambient", 8750), ("dark", 8750), ("half", 4375))}
    assert column.figures(tables)["signal_error_pct"] > 20


def test_a_missing_frame_or_table_fails(tmp_path):
    with pytest.raises(column.measure.MeasureError):
        column.figures({"ambient": frame_table(8750), "dark": frame_table(8750)})
    with pytest.raises(column.ColumnError):
        column.read_frame(tmp_path)
    write_table(tmp_path / "column.dat", ["time", "v(out)"], [np.arange(5.0), np.arange(5.0)])
    with pytest.raises(column.ColumnError):
        column.read_frame(tmp_path)


def test_recorded_code(tmp_path):
    record = tmp_path / "codes.spice"
    record.write_text("* record\n.param trim_code_tt=4 trim_code_ss=11 trim_code_ff=7\n")
    assert [column.recorded_code(corner, record) for corner in ("tt", "ss", "ff")] == [4, 11, 7]
    with pytest.raises(column.ColumnError):
        column.recorded_code("fs", record)


def test_full_column_slots_hold_a_third_run_back(tmp_path):
    import threading

    taken = []
    with column.full_column_slot(slots=2, folder=tmp_path) as first, \
            column.full_column_slot(slots=2, folder=tmp_path) as second:
        assert {first, second} == {0, 1}

        def third():
            with column.full_column_slot(slots=2, folder=tmp_path) as index:
                taken.append(index)

        waiting = threading.Thread(target=third)
        waiting.start()
        waiting.join(timeout=3)
        assert waiting.is_alive() and not taken
    waiting.join(timeout=10)
    assert taken and taken[0] in (0, 1)


def test_a_killed_run_fails_plainly(tmp_path, monkeypatch):
    class Killed:
        returncode = -9
        stdout = ""
        stderr = ""

    monkeypatch.setattr(column.subprocess, "run", lambda *arguments, **options: Killed())
    monkeypatch.setattr(column, "SLOT_FOLDER", tmp_path / "slots")
    with pytest.raises(column.ColumnError, match="signal 9"):
        column.run_full_column(tmp_path / "run", "* deck\n", column.ColumnError)
