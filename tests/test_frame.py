import numpy as np
import pytest

from choral import frame

from test_waveform import write_table

VDD = 1.8
# a frame of the bench's counts: wake 6, precharge 2, memorize 60, sample, connect, integrate 40, hold 3, read 8
BUSY_ON = 10e-6
SAMP_ON, SAMP_OFF = 16e-6, 78e-6
BEAM_ON, BEAM_OFF = 80e-6, 120e-6
VALID_ON, VALID_OFF = 123e-6, 131e-6
BUSY_OFF = 131e-6


def logic(time, on, off, edge=1e-9):
    return VDD * np.clip(np.minimum(time - on, off - time) / edge + 0.5, 0, 1)


def frame_table(slope, points_per_us=20, valid=(VALID_ON, VALID_OFF)):
    """One frame: OUT ramps while BEAM is high and holds after it; the sequencer's outputs as windows."""
    time = np.linspace(0, 135e-6, int(135 * points_per_us) + 1)
    out = 0.35 + slope * np.clip(time - BEAM_ON, 0, BEAM_OFF - BEAM_ON)
    return {"time": time, frame.OUT: out, "v(beam)": logic(time, BEAM_ON, BEAM_OFF),
            "v(valid)": logic(time, *valid), "v(busy)": logic(time, BUSY_ON, BUSY_OFF),
            "v(pd)": VDD - logic(time, BUSY_ON, BUSY_OFF), "v(ph_samp)": logic(time, SAMP_ON, SAMP_OFF),
            frame.INT: out + 0.6, frame.SUPPLY: np.full_like(time, -14e-6) - 1e-6 * (time > BUSY_ON),
            frame.REFERENCE_BRANCH: np.full_like(time, 1e-6)}


def test_held_step_is_read_while_valid():
    # OUT ramps for 40 us at 6 kV/s; the first read is 2 us into the ramp, the held one after it ends
    assert frame.held_step(frame_table(6000), VDD) == pytest.approx(6000 * 38e-6, rel=1e-3)
    assert frame.held_step(frame_table(-6000), VDD) == pytest.approx(-6000 * 38e-6, rel=1e-3)


def test_a_held_read_outside_valid_fails():
    with pytest.raises(frame.measure.MeasureError):
        frame.held_step(frame_table(6000, valid=(VALID_ON, VALID_ON + 3e-6)), VDD)


def test_signal_error_and_timing():
    tables = {"ambient": frame_table(0.97 * 6000), "dark": frame_table(6000), "half": frame_table(3000)}
    figures = frame.figures(tables, VDD)
    assert figures["signal_error_pct"] == pytest.approx(3.0, abs=0.05)
    assert figures["step_half_mv"] == pytest.approx(3000 * 38e-6 * 1e3, rel=1e-3)
    assert figures["integrate_cycles"] == pytest.approx(40, abs=0.01)
    assert figures["read_cycles"] == pytest.approx(8, abs=0.01)
    assert figures["busy_cycles"] == pytest.approx(121, abs=0.01)
    assert figures["samp_cycles"] == pytest.approx(62, abs=0.01)
    # 15 uA from VDDA while BUSY is high, 1 uA of it the reference's own input branch
    assert figures["active_ua"] == pytest.approx(14.0, rel=1e-3)


def test_the_supply_is_averaged_over_busy_alone():
    table = frame_table(6000)
    table[frame.SUPPLY] = np.where((table["time"] > BUSY_ON) & (table["time"] < BUSY_OFF), -21e-6, -1e-3)
    assert frame.column_supply(table, VDD) == pytest.approx(20e-6, rel=1e-2)


def test_valid_that_ends_before_busy_fails():
    early = frame_table(6000, valid=(VALID_ON - 1e-6, VALID_OFF - 1e-6))
    with pytest.raises(frame.measure.MeasureError):
        frame.timing(early, VDD)


def test_a_frame_off_the_table_fails():
    short = frame_table(6000)
    short["v(beam)"] = logic(short["time"], BEAM_ON, BEAM_OFF - 1e-6)    # integrate one cycle short
    with pytest.raises(frame.measure.MeasureError):
        frame.timing(short, VDD)
    long_read = frame_table(6000, valid=(VALID_ON - 1e-6, VALID_OFF))
    with pytest.raises(frame.measure.MeasureError):
        frame.timing(long_read, VDD)


def test_frames_are_taken_by_name_not_by_order():
    tables = {"half": frame_table(3000), "ambient": frame_table(1.04 * 6000), "dark": frame_table(6000)}
    assert frame.figures(tables, VDD)["signal_error_pct"] == pytest.approx(4.0, abs=0.05)


def test_windows_find_each_stretch_in_order():
    time = np.linspace(0, 10e-6, 1001)
    signal = logic(time, 2e-6, 3e-6, edge=1e-8) + logic(time, 6e-6, 8.5e-6, edge=1e-8)
    found = frame.windows(time, signal, VDD / 2)
    assert [(round(on * 1e6, 3), round(off * 1e6, 3)) for on, off in found] == [(2.0, 3.0), (6.0, 8.5)]
    with pytest.raises(frame.measure.MeasureError):
        frame.one_window({"time": time, "v(beam)": signal}, "v(beam)", VDD)
    with pytest.raises(frame.measure.MeasureError):
        frame.one_window({"time": time, "v(beam)": np.zeros_like(time)}, "v(beam)", VDD)


def test_the_deck_takes_the_code_the_light_and_the_sequencer_edges():
    changes = [(0.0, {name: 0 for name in frame.cosim.OUTPUTS}), (3.5e-6, {name: 1 for name in frame.cosim.OUTPUTS}),
               (124.5e-6, {name: 0 for name in frame.cosim.OUTPUTS})]
    text = frame.deck_text("dark", 0.0, 2e-9, 5, "header.spice", "cells.spice", "sequencer.vvp", changes)
    assert "vtrim0 trim0_source 0 {1*vdd}" in text and "vtrim1 trim1_source 0 {0*vdd}" in text
    assert "vtrim2 trim2_source 0 {1*vdd}" in text and "vtrim3 trim3_source 0 {0*vdd}" in text
    assert "rtrim3 trim3_source trim3 1000" in text
    assert f"gbeam{frame.SELECTED} vphoto x{frame.SELECTED} beam 0 {{2e-09/vdd}}" in text
    assert "vedges edges 0 pwl(0 0 3.5e-06 0 0.0001245 0)" in text
    assert ".tran 5e-07 0.0001247\n" in text
    with pytest.raises(frame.FrameError):
        frame.stop_time(changes[:1])


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(frame.FrameError):
        frame.read_frame(tmp_path)
    write_table(tmp_path / "frame.dat", ["time", "v(out)"], [np.arange(5.0), np.arange(5.0)])
    with pytest.raises(frame.FrameError):
        frame.read_frame(tmp_path)


def test_a_missing_frame_fails():
    with pytest.raises(frame.measure.MeasureError):
        frame.figures({"ambient": frame_table(6000), "dark": frame_table(6000)}, VDD)
