import re
from pathlib import Path

import numpy as np
import pytest

from choral import post
from choral.phases import Frame
from choral.waveform import WaveformError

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
    write_table(tmp_path / "memorize.dat", ["time", post.GATE, "v(x)", "i(vj)"], [time, gate, gate, j_line])
    figures = post.memorize(tmp_path)
    assert figures["settle_us"] == pytest.approx(tau * np.log(start_step / band) * 1e6, rel=2e-3)
    assert figures["band_uv"] == pytest.approx(16.0, rel=1e-3)
    assert figures["j_na"] == pytest.approx(5.0, rel=1e-6)


def test_memorize_fails_without_the_j_line(tmp_path):
    time = np.linspace(0, post.MEMORIZE["t_end"], 1001)
    write_table(tmp_path / "memorize.dat", ["time", post.GATE, "v(x)"], [time, time, time])
    assert post.main(["memorize", "--folder", str(tmp_path)]) == 1


WAKE_NAMES = ("reset", "top")


def wake_table(path, taus=(0.2e-6, 0.3e-6), levels=(0.35, 0.65), lines=None):
    """Both held samples: each droops by 1 mV over its power-down, OUT sits at 0 V in power-down
    and rises to the drooped sample with its own time constant after wake."""
    timing = post.WAKE

    def dense(start, stop):
        return np.linspace(start, stop, int((stop - start) / 2.5e-9) + 1)

    time = np.unique(np.concatenate([np.linspace(0, timing["t_end_top"], 2201),
                                     dense(timing["t_wake"], timing["t_end"]),
                                     dense(timing["t_wake_top"], timing["t_end_top"])]))
    hold, out = np.zeros_like(time), np.zeros_like(time)
    for name, tau, level in zip(WAKE_NAMES, taus, levels):
        down, wake, _ = (timing[instant] for instant in post.WAKE_HOLDS[name])
        span = time < timing["t_frame_int"] if name == "reset" else time >= timing["t_frame_int"]
        drooped = level - 1e-3 * np.clip((time - down) / (wake - down), 0, 1)
        settling = drooped * (1 - np.exp(-np.clip(time - wake, 0, None) / tau))
        hold[span] = drooped[span]
        out[span] = np.where(time < down, level, np.where(time < wake, 0.0, settling))[span]
    columns = {"v(out)": out, "v(hold)": hold, "v(col)": out, "i(vdda)": out}
    for name, column in post.BIAS_LINES.items():
        columns[column] = lines(name, time) if lines else np.full_like(time, 0.9)
    write_table(path, ["time"] + list(columns), [time] + list(columns.values()))


def wake_settle_us(tau, level):
    """Time for 0 V to rise within 1% of level towards the level less 1 mV."""
    final = level - 1e-3
    return tau * np.log(final / (final - 0.99 * level)) * 1e6


def test_wake_settling_and_droop_of_each_sample(tmp_path):
    wake_table(tmp_path / "wake.dat")
    figures = post.wake(tmp_path)
    for name, tau, level in zip(WAKE_NAMES, (0.2e-6, 0.3e-6), (0.35, 0.65)):
        assert figures[f"settle_{name}_us"] == pytest.approx(wake_settle_us(tau, level), rel=5e-3), name
        assert figures[f"held_{name}_v"] == pytest.approx(level, rel=1e-6), name
        assert figures[f"droop_{name}_pct"] == pytest.approx(-100 * 1e-3 / level, rel=1e-3), name
        assert figures[f"hold_dip_{name}_mv"] == pytest.approx(-1.0, rel=1e-3), name


@pytest.mark.parametrize("taus", [(0.2e-6, 0.3e-6), (0.3e-6, 0.2e-6)])
def test_wake_takes_the_slower_sample(tmp_path, taus):
    wake_table(tmp_path / "wake.dat", taus=taus)
    figures = post.wake(tmp_path)
    expected = max(wake_settle_us(tau, level) for tau, level in zip(taus, (0.35, 0.65)))
    assert figures["settle_us"] == pytest.approx(expected, rel=5e-3)
    assert figures["settle_us"] == max(figures["settle_reset_us"], figures["settle_top_us"])


def test_wake_recovery_of_each_bias_line(tmp_path):
    # each line falls from VDD towards 0.9 V with its own time constant after the first wake; the
    # frame that follows moves it again, which must not count
    taus = {name: (index + 1) * 0.5e-6 for index, name in enumerate(post.BIAS_LINES)}

    def line(name, time):
        since = np.clip(time - post.WAKE["t_wake"], 0, None)
        return np.where(time < post.WAKE["t_frame_pre"], 0.9 + 0.9 * np.exp(-since / taus[name]), 0.95)

    wake_table(tmp_path / "wake.dat", lines=line)
    figures = post.wake(tmp_path)
    for name, tau in taus.items():
        assert figures[f"{name}_recover_us"] == pytest.approx(tau * np.log(0.9 / 1e-3) * 1e6, rel=2e-3), name


def test_wake_fails_without_a_bias_line(tmp_path):
    time = np.linspace(0, post.WAKE["t_end_top"], 1001)
    write_table(tmp_path / "wake.dat", ["time", "v(out)", "v(hold)"], [time, time, time])
    with pytest.raises(WaveformError, match="missing"):
        post.wake(tmp_path)


def test_wake_fails_on_a_record_cut_before_the_second_wake(tmp_path):
    wake_table(tmp_path / "full.dat")
    rows = (tmp_path / "full.dat").read_text().splitlines()
    cut = [row for row in rows[1:] if float(row.split()[0]) < post.WAKE["t_wake_top"] + 18e-6]
    (tmp_path / "wake.dat").write_text("\n".join(rows[:1] + cut) + "\n")
    with pytest.raises(post.measure.MeasureError, match="record ends"):
        post.wake(tmp_path)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_wake_command_fails_on_a_bad_table(tmp_path, capsys, damage):
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    if damage == "garbled":
        wake_table(tmp_path / "wake.dat")
        rows = (tmp_path / "wake.dat").read_text().splitlines()
        rows[len(rows) // 2] = rows[len(rows) // 2].replace("e", "x", 1)
        (tmp_path / "wake.dat").write_text("\n".join(rows) + "\n")
    assert post.main(["wake", "--folder", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_wake_frame_keeps_the_standard_timing():
    frame, timing = Frame(), post.WAKE
    for name, instant in (("mem", frame.memorize_start), ("samp", frame.sample_start),
                          ("conn", frame.connect_start), ("int", frame.integrate_start),
                          ("hold", frame.hold_start)):
        assert timing[f"t_frame_{name}"] - timing["t_frame_pre"] == pytest.approx(
            instant - frame.precharge_start), name
    assert timing["t_shoff_top"] - timing["t_frame_pre"] == pytest.approx(frame.sample_off - frame.precharge_start)
    assert timing["t_seloff_top"] - timing["t_frame_pre"] == pytest.approx(frame.read_start - frame.precharge_start)
    # both samples sleep for the same time and wake into the same precharge delay
    assert timing["t_wake_top"] - timing["t_down_top"] == pytest.approx(timing["t_wake"] - timing["t_down"])
    assert timing["t_pre_top"] - timing["t_wake_top"] == pytest.approx(timing["t_pre"] - timing["t_wake"])


def test_powerdown_currents_keep_their_signs(tmp_path):
    # VDDA feeds 0.43 uA of column and the reference's 1 uA input branch
    time = np.linspace(0, post.POWERDOWN["t_end"], 601)
    write_table(tmp_path / "powerdown.dat", ["time", "i(vdda)", "i(viref)", post.REFERENCE_BRANCH],
                [time, np.full_like(time, -1.43e-6), np.full_like(time, -2e-9), np.full_like(time, 1e-6)])
    figures = post.powerdown(tmp_path)
    assert figures["current_ua"] == pytest.approx(0.43)
    assert figures["reference_branch_na"] == pytest.approx(1000.0)
    assert figures["iref_na"] == pytest.approx(2.0)


def test_powerdown_refuses_a_reference_branch_of_the_wrong_sign(tmp_path):
    # an ammeter turned round would add the branch to the column's current instead
    time = np.linspace(0, post.POWERDOWN["t_end"], 601)
    write_table(tmp_path / "powerdown.dat", ["time", "i(vdda)", "i(viref)", post.REFERENCE_BRANCH],
                [time, np.full_like(time, -1.43e-6), np.full_like(time, -2e-9), np.full_like(time, -1e-6)])
    with pytest.raises(post.measure.MeasureError):
        post.powerdown(tmp_path)


def test_powerdown_fails_without_the_reference_branch(tmp_path):
    time = np.linspace(0, post.POWERDOWN["t_end"], 601)
    write_table(tmp_path / "powerdown.dat", ["time", "i(vdda)", "i(viref)"],
                [time, np.full_like(time, -1.43e-6), np.full_like(time, -2e-9)])
    with pytest.raises(WaveformError):
        post.powerdown(tmp_path)


def test_post_fails_on_a_missing_table(tmp_path, capsys):
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    assert post.main(["mismatch", "--folder", str(tmp_path)]) == 1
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
    assert (ROOT / "spice" / "column.spice").read_text() == netlists.column_text("column", netlists.TILES)
    assert (ROOT / "spice" / "column_short.spice").read_text() == netlists.column_text(
        "column_short", netlists.SHORT_TILES, netlists.TILE_LINE_FF)
    assert (ROOT / "benches" / "column_instance.inc").read_text() == netlists.instance_text(netlists.TILES)
    assert (ROOT / "benches" / "idle_short.inc").read_text() == netlists.photodiodes_text(netlists.SHORT_TILES,
                                                                                          standin=True)


def test_a_fallen_back_operating_point_voids_the_run(tmp_path, capsys):
    time, out = frame_ramps(2, [-35.0, 8750.0])
    write_table(tmp_path / "mismatch.dat", ["time", "v(out)"], [time, out])
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    assert post.main(["mismatch", "--folder", str(tmp_path)]) == 1
    assert "residual_pct" not in capsys.readouterr().out
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    assert post.main(["mismatch", "--folder", str(tmp_path)]) == 0


def staircases(time, ceiling, floor):
    """Rising and falling staircases into followers that stop at ceiling and at floor, 1 mV offset."""
    start, length = post.STAIRCASE["t_stair_start"], post.STAIRCASE["t_stair"]
    stairs = np.floor((time - start) / length)
    sweep_in = np.where(time < start, 0.4, 0.6 + 0.01 * stairs)
    floor_in = np.where(time < start, 0.4, np.maximum(0.0, 0.4 - 0.01 * (1 + stairs)))
    return sweep_in, np.minimum(sweep_in, ceiling) + 1e-3, floor_in, np.maximum(floor_in, floor) + 1e-3


SWING_COLUMNS = ["time", "v(col)", "v(x)", post.INTEGRATION, "v(sweep_in)", "v(sweep_out)", "v(floor_in)",
                 "v(floor_out)"]


@pytest.mark.parametrize("bottom, floor, margin", [(0.30, 0.15, (0.316 - 0.149) * 1e3),
                                                   (0.40, 0.05, (0.901 - 0.62) * 1e3)])
def test_swing_margin_at_both_ends(tmp_path, bottom, floor, margin):
    frame = Frame()
    time = np.linspace(0, frame.length, 118001)
    column = np.where(time > frame.integrate_start, bottom + 8000 * (time - frame.integrate_start), 0.0)
    column = np.minimum(column, 0.62)
    write_table(tmp_path / "swing.dat", SWING_COLUMNS,
                [time, column, column + 0.6, column + 0.6, *staircases(time, 0.9, floor)])
    figures = post.swing(tmp_path)
    # the error reaches 1 mV a tenth of the way from the last tracked stair to the next
    assert figures["ceiling_v"] == pytest.approx(0.901, abs=1e-4)
    assert figures["floor_v"] == pytest.approx(floor - 0.001, abs=1e-4)
    assert figures["top_margin_mv"] == pytest.approx((0.901 - 0.62) * 1e3, abs=0.2)
    # COL is read from 2 us into integration, 16 mV above where it starts
    assert figures["bottom_margin_mv"] == pytest.approx((bottom + 0.016 - floor + 0.001) * 1e3, abs=0.2)
    assert figures["margin_mv"] == pytest.approx(margin, abs=0.2)


def test_swing_linearity_sees_a_slowing_top_half(tmp_path):
    frame = Frame()
    time = np.linspace(0, frame.length, 118001)
    since = np.clip(time - frame.integrate_start, 0, frame.hold_start - frame.integrate_start)
    middle = (frame.hold_start - frame.integrate_start) / 2
    # the top half rises at 80% of the bottom half's rate
    integration = 0.95 + 8750 * np.minimum(since, middle) + 0.8 * 8750 * np.clip(since - middle, 0, None)
    write_table(tmp_path / "swing.dat", SWING_COLUMNS,
                [time, integration - 0.6, integration, integration, *staircases(time, 0.9, 0.05)])
    assert post.swing(tmp_path)["linearity_pct"] == pytest.approx(20.0, abs=0.5)


def test_powerdown_averages_only_the_powered_down_window(tmp_path):
    # 20 uA while active, 0.3 uA once powered down: an average that reached back into the
    # active part would read several uA
    timing = post.POWERDOWN
    time = np.linspace(0, timing["t_end"], 60001)
    supply = np.where(time < timing["t_down"], -21e-6, -1.3e-6)
    reference = np.where(time < timing["t_down"], -1e-6, -2e-9)
    branch = np.full_like(time, 1e-6)
    write_table(tmp_path / "powerdown.dat", ["time", "i(vdda)", "i(viref)", post.REFERENCE_BRANCH],
                [time, supply, reference, branch])
    figures = post.powerdown(tmp_path)
    assert figures["current_ua"] == pytest.approx(0.3, rel=1e-6)
    assert figures["iref_na"] == pytest.approx(2.0, rel=1e-6)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        post.check_log(tmp_path)
    (tmp_path / "run.log").write_text("Note: transient op started\n")
    with pytest.raises(post.measure.MeasureError):
        post.check_log(tmp_path)
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    post.check_log(tmp_path)


BUFFER_LOG = """phase_margin_bottom_deg = {bottom}
supply_ua = 10.7
phase_margin_middle_deg = {middle}
unity_gain_mhz = 3.1
phase_margin_top_deg = {top}
"""


@pytest.mark.parametrize("margins", [(58.0, 71.0, 75.0), (75.0, 71.0, 58.0), (71.0, 58.0, 75.0)])
def test_buffer_takes_the_worst_level_in_any_order(tmp_path, margins):
    bottom, middle, top = margins
    (tmp_path / "run.log").write_text(BUFFER_LOG.format(bottom=bottom, middle=middle, top=top))
    assert post.buffer(tmp_path)["phase_margin_deg"] == pytest.approx(58.0)


@pytest.mark.parametrize("text", [BUFFER_LOG.format(bottom=60, middle=61, top="nan-ish"),
                                  "phase_margin_bottom_deg = 60\nphase_margin_middle_deg = 61\n"])
def test_buffer_refuses_a_garbled_or_missing_level(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(post.measure.MeasureError):
        post.buffer(tmp_path)


def tile_gate(time, tau, timing, start_step=0.4, final=0.47, band=18e-6):
    since = np.clip(time - timing["t_mem"], 0, None)
    gate = final + start_step * np.exp(-since / tau)
    after = time > timing["t_step"]
    gate[after] -= band * (1 - np.exp(-(time[after] - timing["t_step"]) / tau))
    return gate


def test_tile_takes_the_slowest_pixel(tmp_path):
    timing = post.TILE
    time = np.linspace(0, timing["t_end"], 100001)
    taus = {"00": 6e-6, "01": 7e-6, "10": 9e-6, "11": 8e-6}
    # the extracted netlist renames the probes, so the columns are read by position
    write_table(tmp_path / "tile_row0.dat", ["time", "v(xtile.xpixel_00_g)", "v(xtile.xpixel_01_g)"],
                [time, tile_gate(time, taus["00"], timing), tile_gate(time, taus["01"], timing)])
    write_table(tmp_path / "tile_row1.dat", ["time", "v(xtile.xpixel_10.g)", "v(xtile.xpixel_11.g)"],
                [time, tile_gate(time, taus["10"], timing), tile_gate(time, taus["11"], timing)])
    figures = post.tile(tmp_path)
    expected = {tag: tau * np.log(0.4 / 18e-6) * 1e6 for tag, tau in taus.items()}
    for tag, value in expected.items():
        assert figures[f"settle_{tag}_us"] == pytest.approx(value, rel=3e-3)
    assert figures["settle_us"] == pytest.approx(expected["10"], rel=3e-3)


def test_tile_refuses_a_missing_row(tmp_path):
    timing = post.TILE
    time = np.linspace(0, timing["t_end"], 1001)
    write_table(tmp_path / "tile_row0.dat", ["time", "v(a)", "v(b)"],
                [time, tile_gate(time, 6e-6, timing), tile_gate(time, 6e-6, timing)])
    with pytest.raises(WaveformError):
        post.tile(tmp_path)
