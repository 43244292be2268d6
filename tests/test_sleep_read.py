import numpy as np
import pytest

from choral import sleep_read

VDD = 1.8
US = 1e-6
# one SLEEP frame as the sequencer runs it for these counts: BUSY from 3.5 us to HELD's rise at
# 116.5 us, the sleep, READ taken at 1117.5 us, VALID two cycles later for eight
HELD_ON, HELD_OFF = 116.5 * US, 1117.5 * US
VALID_ON, VALID_OFF = 1119.5 * US, 1127.5 * US


def logic(time, on, off, edge=1e-9):
    return VDD * np.clip(np.minimum(time - on, off - time) / edge + 0.5, 0, 1)


def sleep_table(held, presented, wake=2):
    """OUT holds its sample to HELD's rise and shows presented from 1 us after READ is taken."""
    time = np.concatenate([np.linspace(0, 116.6 * US, 2000), np.linspace(116.6 * US, 1117.4 * US, 4000),
                           np.linspace(1117.4 * US, 1128 * US, 2000)])
    time = np.unique(time)
    valid_on = HELD_OFF + wake * US
    out = np.where(time < HELD_ON, held, np.where(time < HELD_OFF + 1 * US, 0.05, presented))
    hold = out + 0.3
    busy = logic(time, 3.5 * US, HELD_ON) + logic(time, HELD_OFF, VALID_OFF)
    return {"time": time, sleep_read.OUT: out, sleep_read.HOLD: hold, "v(held)": logic(time, HELD_ON, HELD_OFF),
            "v(valid)": logic(time, valid_on, VALID_OFF), "v(busy)": busy, "v(pd)": np.zeros_like(time)}


def test_the_error_is_a_share_of_the_full_scale_step():
    # full scale 0.3 V; the full sample reads 1.5 mV low (0.5%), the dark one 0.6 mV high (0.2%)
    tables = {"dark": sleep_table(0.30, 0.3006), "full": sleep_table(0.60, 0.5985)}
    figures = sleep_read.figures(tables, VDD)
    assert figures["full_scale_mv"] == pytest.approx(300.0, rel=1e-3)
    assert figures["error_full_pct"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["error_dark_pct"] == pytest.approx(0.2, abs=1e-3)
    assert figures["error_pct"] == pytest.approx(0.5, abs=1e-3)
    swapped = {"dark": sleep_table(0.30, 0.3015), "full": sleep_table(0.60, 0.5994)}
    assert sleep_read.figures(swapped, VDD)["error_pct"] == pytest.approx(0.5, abs=1e-3)


def test_the_longest_sleep_follows_the_larger_error():
    # after 1.001 ms of sleep the worse sample reads 0.5% low; 1% is reached after twice the sleep
    tables = {"dark": sleep_table(0.30, 0.3003), "full": sleep_table(0.60, 0.5985)}
    assert sleep_read.figures(tables, VDD)["longest_sleep_ms"] == pytest.approx(2 * 1.001, rel=1e-3)
    swapped = {"dark": sleep_table(0.30, 0.2985), "full": sleep_table(0.60, 0.6003)}
    assert sleep_read.figures(swapped, VDD)["longest_sleep_ms"] == pytest.approx(2 * 1.001, rel=1e-3)


def test_a_read_off_the_sequence_fails():
    with pytest.raises(sleep_read.measure.MeasureError, match="cycles after READ"):
        sleep_read.figures({"dark": sleep_table(0.3, 0.3, wake=1), "full": sleep_table(0.6, 0.6)}, VDD)
    flat = sleep_table(0.3, 0.3)
    flat["v(held)"] = np.zeros_like(flat["time"])
    with pytest.raises(sleep_read.measure.MeasureError):
        sleep_read.figures({"dark": flat, "full": sleep_table(0.6, 0.6)}, VDD)


def test_a_missing_sample_or_an_inverted_step_fails():
    with pytest.raises(sleep_read.measure.MeasureError, match="no table"):
        sleep_read.figures({"dark": sleep_table(0.3, 0.3)}, VDD)
    with pytest.raises(sleep_read.measure.MeasureError, match="not positive"):
        sleep_read.figures({"dark": sleep_table(0.6, 0.6), "full": sleep_table(0.3, 0.3)}, VDD)
