import re
from pathlib import Path

import numpy as np
import pytest

from choral import post
from choral.phases import Frame

from test_waveform import write_table

ROOT = Path(__file__).resolve().parent.parent


def frame_ramps(frames, slopes, frame=Frame(), points_per_us=20):
    """OUT of consecutive frames: reset level, a ramp while integrating, held to the frame's end."""
    length = frames * frame.length
    time = np.linspace(0, length, int(length * 1e6 * points_per_us) + 1)
    out = np.full_like(time, 0.35)
    for index, slope in enumerate(slopes):
        start = index * frame.length
        inside = (time >= start) & (time < start + frame.length)
        ramp = np.clip(time - start - frame.integrate_start, 0, frame.hold_start - frame.integrate_start)
        out[inside] = 0.35 + slope * ramp[inside]
    return time, out


def test_column_signal_error_and_supply(tmp_path):
    time, out = frame_ramps(3, [0.97 * 8750, 8750, 4375])
    current = np.full_like(time, -20e-6)
    write_table(tmp_path / "column.dat", ["time", "v(out)", "v(x63)", "v(xcolumn.xpixel63.int)", "i(vdda)"],
                [time, out, out, out, current])
    figures = post.column(tmp_path)
    assert figures["signal_error_pct"] == pytest.approx(3.0, abs=0.05)
    assert figures["active_ua"] == pytest.approx(20.0)
    assert figures["step_dark_mv"] == pytest.approx(8750 * 38e-6 * 1e3, rel=1e-3)


def test_column_catches_a_clipped_pair(tmp_path):
    # ambient and dark frames clip alike at 0.25 V; the half beam shows it
    time, out = frame_ramps(3, [8750, 8750, 4375])
    out = np.minimum(out, 0.35 + 0.25)
    write_table(tmp_path / "column.dat", ["time", "v(out)", "v(x63)", "v(xcolumn.xpixel63.int)", "i(vdda)"],
                [time, out, out, out, -np.ones_like(time)])
    assert post.column(tmp_path)["signal_error_pct"] > 20


def test_mismatch_residual_sign(tmp_path):
    time, out = frame_ramps(2, [-35.0, 1750.0 * 5])
    write_table(tmp_path / "mismatch.dat", ["time", "v(out)"], [time, out])
    assert post.mismatch(tmp_path)["residual_pct"] == pytest.approx(-100 * 35 / 8750, rel=1e-6)


def test_memorize_settling_band(tmp_path):
    timing = post.MEMORIZE
    time = np.linspace(0, timing["t_end"], 200001)
    tau, start_step, final, band = 7.5e-6, 0.4, 0.47, 16e-6
    since = np.clip(time - timing["t_mem"], 0, None)
    gate = final + start_step * np.exp(-since / tau)
    after = time > timing["t_step"]
    gate[after] -= band * (1 - np.exp(-(time[after] - timing["t_step"]) / tau))
    # J falls from 6 nA to 5 nA ahead of the window it is averaged over
    j_line = np.where(time < timing["t_step"] - 20e-6, 6e-9, 5e-9)
    write_table(tmp_path / "memorize.dat", ["time", "v(xpixel.g)", "v(x)", "i(vj)"], [time, gate, gate, j_line])
    figures = post.memorize(tmp_path)
    assert figures["settle_us"] == pytest.approx(tau * np.log(start_step / band) * 1e6, rel=2e-3)
    assert figures["band_uv"] == pytest.approx(16.0, rel=1e-3)
    assert figures["j_na"] == pytest.approx(5.0, rel=1e-6)


def test_memorize_fails_without_the_j_line(tmp_path):
    time = np.linspace(0, post.MEMORIZE["t_end"], 1001)
    write_table(tmp_path / "memorize.dat", ["time", "v(xpixel.g)", "v(x)"], [time, time, time])
    assert post.main(["memorize", "--folder", str(tmp_path)]) == 1


def wake_table(tmp_path, lines):
    timing = post.WAKE
    time = np.linspace(0, timing["t_end"], 400001)
    hold = np.where(time < timing["t_down"], 0.35, 0.35 - 1e-3 * (time - timing["t_down"]) / 1e-3)
    out = np.where(time < timing["t_down"], 0.35, 0.0)
    waking = time >= timing["t_wake"]
    out[waking] = hold[waking] * (1 - np.exp(-(time[waking] - timing["t_wake"]) / 0.2e-6))
    columns = {"v(out)": out, "v(hold)": hold, "v(col)": out, "i(vdda)": out}
    for name, column in post.BIAS_LINES.items():
        columns[column] = lines(name, time)
    write_table(tmp_path / "wake.dat", ["time"] + list(columns), [time] + list(columns.values()))


def test_wake_settling_and_droop(tmp_path):
    wake_table(tmp_path, lambda name, time: np.full_like(time, 0.9))
    figures = post.wake(tmp_path)
    # settles to 0.349 V; the 1% band of 0.35 V is then 2.5 mV on the near side
    assert figures["settle_us"] == pytest.approx(0.2 * np.log(0.349 / 2.5e-3), rel=5e-3)
    assert figures["droop_pct"] == pytest.approx(-100 * (1e-3 + 15e-6 * 1e-3 / 1e-3) / 0.35, rel=2e-2)
    assert figures["hold_dip_mv"] == pytest.approx(-1.0, rel=1e-3)


def test_wake_recovery_of_each_bias_line(tmp_path):
    # each line falls from VDD towards 0.9 V with its own time constant after wake
    taus = {name: (index + 1) * 0.5e-6 for index, name in enumerate(post.BIAS_LINES)}

    def line(name, time):
        since = np.clip(time - post.WAKE["t_wake"], 0, None)
        return 0.9 + 0.9 * np.exp(-since / taus[name])

    wake_table(tmp_path, line)
    figures = post.wake(tmp_path)
    for name, tau in taus.items():
        assert figures[f"{name}_recover_us"] == pytest.approx(tau * np.log(0.9 / 1e-3) * 1e6, rel=2e-3), name


def test_wake_fails_without_a_bias_line(tmp_path):
    time = np.linspace(0, post.WAKE["t_end"], 1001)
    write_table(tmp_path / "wake.dat", ["time", "v(out)", "v(hold)"], [time, time, time])
    assert post.main(["wake", "--folder", str(tmp_path)]) == 1


def test_powerdown_currents_keep_their_signs(tmp_path):
    time = np.linspace(0, post.POWERDOWN["t_end"], 601)
    write_table(tmp_path / "powerdown.dat", ["time", "i(vdda)", "i(viref)"],
                [time, np.full_like(time, -0.43e-6), np.full_like(time, -2e-9)])
    figures = post.powerdown(tmp_path)
    assert figures["current_ua"] == pytest.approx(0.43)
    assert figures["iref_na"] == pytest.approx(2.0)


def test_post_fails_on_a_missing_table(tmp_path, capsys):
    assert post.main(["column", "--folder", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("bench, constants", [("memorize", post.MEMORIZE), ("wake", post.WAKE),
                                              ("powerdown", post.POWERDOWN), ("swing", post.STAIRCASE)])
def test_deck_instants_match_the_measurement(bench, constants):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    scale = {"u": 1e-6, "n": 1e-9}
    found = {name: float(value) * scale[unit] for name, value, unit in re.findall(r"(t_\w+)=([\d.]+)([un])", deck)}
    for name, value in constants.items():
        assert found[name] == pytest.approx(value), name


def test_generated_files_are_current():
    from choral import netlists, phases
    assert (ROOT / "benches" / "phases.inc").read_text() == phases.include_text()
    assert (ROOT / "spice" / "column.spice").read_text() == netlists.column_text("column", netlists.ROWS)
    assert (ROOT / "spice" / "column_short.spice").read_text() == netlists.column_text("column_short",
                                                                                       netlists.SHORT_ROWS)


def test_a_fallen_back_operating_point_voids_the_run(tmp_path, capsys):
    time, out = frame_ramps(2, [-35.0, 8750.0])
    write_table(tmp_path / "mismatch.dat", ["time", "v(out)"], [time, out])
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    assert post.main(["mismatch", "--folder", str(tmp_path)]) == 1
    assert "residual_pct" not in capsys.readouterr().out
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    assert post.main(["mismatch", "--folder", str(tmp_path)]) == 0


def test_swing_ceiling_from_the_staircase(tmp_path):
    frame = Frame()
    time = np.linspace(0, frame.length, 115001)
    stairs = np.floor((time - post.STAIRCASE["t_stair_start"]) / post.STAIRCASE["t_stair"])
    sweep_in = np.where(time < post.STAIRCASE["t_stair_start"], 0.4, 0.6 + 0.01 * stairs)
    # 1 mV offset, and a follower that stops at 0.9 V
    sweep_out = np.minimum(sweep_in, 0.9) + 1e-3
    column = np.where(time > frame.integrate_start, 0.3 + 8000 * (time - frame.integrate_start), 0.0)
    column = np.minimum(column, 0.62)
    write_table(tmp_path / "swing.dat", ["time", "v(col)", "v(x)", "v(xpixel.int)", "v(sweep_in)", "v(sweep_out)"],
                [time, column, column + 0.6, column + 0.6, sweep_in, sweep_out])
    figures = post.swing(tmp_path)
    # the error reaches 1 mV one tenth of the way from the 0.90 V stair to the 0.91 V one
    assert figures["ceiling_v"] == pytest.approx(0.901, abs=1e-4)
    assert figures["margin_mv"] == pytest.approx((0.901 - 0.62) * 1e3, abs=0.2)


def test_swing_linearity_sees_a_slowing_top_half(tmp_path):
    frame = Frame()
    time = np.linspace(0, frame.length, 115001)
    sweep_in = np.where(time < post.STAIRCASE["t_stair_start"], 0.4,
                        0.6 + 0.01 * np.floor((time - post.STAIRCASE["t_stair_start"]) / post.STAIRCASE["t_stair"]))
    sweep_out = np.minimum(sweep_in, 0.9)
    since = np.clip(time - frame.integrate_start, 0, frame.hold_start - frame.integrate_start)
    middle = (frame.hold_start - frame.integrate_start) / 2
    # the top half rises at 80% of the bottom half's rate
    integration = 0.95 + 8750 * np.minimum(since, middle) + 0.8 * 8750 * np.clip(since - middle, 0, None)
    write_table(tmp_path / "swing.dat", ["time", "v(col)", "v(x)", "v(xpixel.int)", "v(sweep_in)", "v(sweep_out)"],
                [time, integration - 0.6, integration, integration, sweep_in, sweep_out])
    assert post.swing(tmp_path)["linearity_pct"] == pytest.approx(20.0, abs=0.5)
