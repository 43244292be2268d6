from pathlib import Path

import numpy as np
import pytest

from choral import trim

from test_waveform import write_table

CASES = Path(__file__).parent / "cases"


def linear_residual(zero, step):
    """A residual that falls by step a code and crosses zero at code zero (fractional)."""
    return lambda code: step * (zero - code)


@pytest.mark.parametrize("zero, expected", [(7.2, 7), (7.8, 8), (0.3, 0), (14.6, 15), (-3.0, 0), (20.0, 15),
                                            (5.5001, 6), (5.4999, 5)])
def test_search_finds_the_code_nearest_zero(zero, expected):
    calls = []

    def evaluate(code):
        calls.append(code)
        return linear_residual(zero, 35e-12)(code)

    code, neighbour, residuals = trim.search(evaluate)
    assert code == expected
    assert abs(code - neighbour) == 1
    assert len(calls) == len(set(calls)) <= 6


def test_search_follows_the_sign():
    # a residual that rises with the code would walk the wrong way: the search must not invert it
    code, _, _ = trim.search(lambda code: -1.0 if code > 9 else 1.0)
    assert code in (9, 10)


def test_code_margin():
    assert [trim.code_margin(code) for code in (0, 1, 7, 14, 15)] == [0, 1, 7, 1, 0]


def test_photocurrent_pwl_has_ambient_and_beam():
    frames = [trim.Lit(2e-9), trim.Lit(0.0, 2e-9)]
    text = trim.photocurrent_pwl(frames)
    values = [float(value) for value in text.split()]
    times, currents = values[0::2], values[1::2]
    assert times == sorted(times)
    assert currents[0] == pytest.approx(2e-9)
    assert max(currents) == pytest.approx(2e-9)
    assert currents[-1] == pytest.approx(0.0)
    beam_on = times[currents.index(max(currents[2:]), 2)]
    assert beam_on == pytest.approx(trim.Frame().length + trim.Frame().integrate_start + trim.EDGE)


def test_photocurrent_pwl_follows_frames_of_unequal_length():
    long = trim.Frame(integrate=255)
    frames = [trim.Lit(1e-9, 0.0, long), trim.Lit(0.0, 2e-9)]
    values = [float(value) for value in trim.photocurrent_pwl(frames).split()]
    times, currents = values[0::2], values[1::2]
    beam_on = times[currents.index(2e-9)]
    assert beam_on == pytest.approx(long.length + trim.Frame().integrate_start + trim.EDGE)


# JUDGED FIGURES

GAIN = 4.4e12     # V/s at OUT for 1 A of beam, a stand-in for the column's transimpedance slope


def judged_slopes(residuals, long_residual=0.0, gain=GAIN):
    """Slopes of the judged frames for residual currents (A) at 1, 2, 3 and 5 nA, the 2 nA reference
    beam and the 255-cycle frame at 1 nA."""
    return [gain * residual for residual in residuals] + [gain * trim.REFERENCE_BEAM, gain * long_residual]


def test_judged_figures_scale_each_residual_by_its_own_ambient():
    # 20 pA of residual is 2% of 1 nA but 0.4% of 5 nA; without the scaling both would read 1%
    figures = trim.judged_figures(judged_slopes([20e-12, 20e-12, 20e-12, 20e-12]))
    assert figures["efficiency_1n_pct"] == pytest.approx(98.0, abs=1e-9)
    assert figures["efficiency_2n_pct"] == pytest.approx(99.0, abs=1e-9)
    assert figures["efficiency_5n_pct"] == pytest.approx(99.6, abs=1e-9)
    assert figures["residual_2n_pa"] == pytest.approx(20.0, rel=1e-9)
    assert figures["residual_2n_pct"] == pytest.approx(1.0, rel=1e-9)
    assert figures["efficiency_min_pct"] == pytest.approx(98.0, abs=1e-9)


def test_judged_figures_keep_the_sign_of_the_residual():
    figures = trim.judged_figures(judged_slopes([0.0, -30e-12, 0.0, 0.0]))
    assert figures["residual_2n_pa"] == pytest.approx(-30.0, rel=1e-9)
    assert figures["residual_2n_pct"] == pytest.approx(1.5, rel=1e-9)


def test_judged_figures_do_not_depend_on_the_gain():
    first = trim.judged_figures(judged_slopes([10e-12, -25e-12, 5e-12, 40e-12], gain=GAIN))
    second = trim.judged_figures(judged_slopes([10e-12, -25e-12, 5e-12, 40e-12], gain=2 * GAIN))
    assert first == pytest.approx(second)


@pytest.mark.parametrize("residuals, worst", [([45e-12, 10e-12, 10e-12, 10e-12], 95.5),
                                              ([10e-12, 10e-12, 10e-12, -300e-12], 94.0),
                                              ([-10e-12, 50e-12, 10e-12, 10e-12], 97.5)])
def test_efficiency_min_is_the_worst_ambient_in_any_order(residuals, worst):
    assert trim.judged_figures(judged_slopes(residuals))["efficiency_min_pct"] == pytest.approx(worst, abs=1e-9)


def test_efficiency_min_counts_the_long_integration():
    figures = trim.judged_figures(judged_slopes([5e-12] * 4, long_residual=35e-12))
    assert figures["efficiency_1n_long_pct"] == pytest.approx(96.5, abs=1e-9)
    assert figures["efficiency_min_pct"] == pytest.approx(96.5, abs=1e-9)


def test_judged_figures_refuse_a_missing_frame_or_a_dark_reference():
    with pytest.raises(trim.measure.MeasureError):
        trim.judged_figures(judged_slopes([0.0] * 4)[:-1])
    slopes = judged_slopes([0.0] * 4)
    slopes[4] = 0.0
    with pytest.raises(trim.measure.MeasureError):
        trim.judged_figures(slopes)


def test_step_between_codes():
    slopes = {7: GAIN * 12e-12, 8: GAIN * -18e-12}
    assert trim.step_pa(slopes, 7, 8, GAIN * trim.REFERENCE_BEAM) == pytest.approx(30.0, rel=1e-9)


# RUNS

def test_read_slopes_of_a_run(tmp_path):
    frames = [trim.Lit(2e-9), trim.Lit(0.0, 2e-9)]
    frame = trim.Frame()
    time = np.linspace(0, 2 * frame.length, 47201)
    out = np.full_like(time, 0.3)
    for index, slope in enumerate([-500.0, 8800.0]):
        start = index * frame.length
        inside = (time >= start) & (time < start + frame.length)
        ramp = np.clip(time - start - frame.integrate_start, 0, frame.hold_start - frame.integrate_start)
        out[inside] += slope * ramp[inside]
    write_table(tmp_path / "trim.dat", ["time", "v(out)"], [time, out])
    assert trim.read_slopes(tmp_path, frames) == pytest.approx([-500.0, 8800.0], rel=1e-6)


def test_a_missing_or_garbled_run_fails(tmp_path):
    frames = [trim.Lit(2e-9)]
    with pytest.raises(trim.TrimError):
        trim.read_slopes(tmp_path, frames)
    (tmp_path / "trim.dat").write_text((CASES / "garbled_value.dat").read_text())
    with pytest.raises(trim.TrimError):
        trim.read_slopes(tmp_path, frames)


def test_a_short_run_fails(tmp_path):
    frames = [trim.Lit(2e-9), trim.Lit(0.0, 2e-9)]
    time = np.linspace(0, trim.Frame().length, 2001)
    write_table(tmp_path / "trim.dat", ["time", "v(out)"], [time, np.zeros_like(time)])
    with pytest.raises(trim.TrimError):
        trim.read_slopes(tmp_path, frames)


# DECKS

def test_trim_bits_sit_behind_the_phase_source_resistance():
    from choral.phases import SOURCE_OHMS
    text = trim.deck_text(9, trim.SEARCH_FRAMES, "header.spice", "cells.spice")
    for bit, level in enumerate((1, 0, 0, 1)):
        assert f"vtrim{bit} trim{bit}_source 0 {{{level}*vdd}}" in text
        assert f"rtrim{bit} trim{bit}_source trim{bit} {SOURCE_OHMS:g}" in text
    assert "trim0 trim1 trim2 trim3 out" in text


# SEARCH CONDITIONS

HEADER = "* ss\n.option seed=1 gmin=1e-15\n.temp 0\n.param vdd=1.62\n.include models.spice\n"


def test_search_runs_at_the_testers_supply_and_temperature():
    text = trim.at_search_conditions(HEADER)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert ".temp 0" not in text and "vdd=1.62" not in text
    assert ".include models.spice" in text


@pytest.mark.parametrize("header", ["* no conditions\n", HEADER + ".temp 70\n", HEADER.replace(".temp 0\n", "")])
def test_search_conditions_need_one_temperature_and_one_supply(header):
    with pytest.raises(trim.TrimError):
        trim.at_search_conditions(header)


def test_failed_log_is_caught():
    assert trim.failed("Error: no such vector v(out)\n")
    assert trim.failed("run simulation(s) aborted\n")
    assert not trim.failed("Warning: Eta0 is negative.\n    lintnoi <<NAN, error = 7>>\n")


def test_tolerances_are_tightened_tenfold():
    from choral.tolerance import tighten
    line = "gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-17"
    assert tighten(line) == "gmin=1e-15 reltol=1e-06 abstol=1e-16 vntol=1e-08 chgtol=1e-18"
    with pytest.raises(ValueError):
        tighten("gmin=1e-15 reltol=1e-5")


def test_tolerance_allows_a_tenth_of_the_margin():
    from choral.tolerance import allowed_move
    # efficiency 99.3% against at least 95: a tenth of 4.3 points, not a tenth of 95
    assert allowed_move(99.3, {"min": 95}) == pytest.approx(0.43)
    assert allowed_move(0.7, {"max": 2}) == pytest.approx(0.13)
    assert allowed_move(96.0, {"min": 95, "max": 100}) == pytest.approx(0.1)
    assert allowed_move(2.5, {"max": 2}) == 0.0
    with pytest.raises(ValueError):
        allowed_move(1.0, {"name": "open"})


# RECORD

def test_the_search_is_held_to_the_record(tmp_path):
    record = tmp_path / "trim_codes.spice"
    record.write_text("* generated\n.param trim_code_tt=4 trim_code_ss=5 trim_code_ff=4\n")
    assert trim.check_record(4, "tt", record) == 4
    assert trim.check_record(5, "ss", record) == 5
    with pytest.raises(trim.TrimError):
        trim.check_record(5, "tt", record)
    with pytest.raises(trim.TrimError):
        trim.check_record(4, "ss", record)


def test_a_crossing_is_not_compared_and_a_missing_or_garbled_record_fails(tmp_path):
    record = tmp_path / "trim_codes.spice"
    record.write_text(".param trim_code_tt=4\n")
    assert trim.check_record(4, "sf_cold", record) is None
    with pytest.raises(trim.TrimError):
        trim.check_record(4, "tt", tmp_path / "none.spice")
    record.write_text(".param trim_code_tt=4 trim_code_tt=5\n")
    with pytest.raises(trim.TrimError):
        trim.check_record(4, "tt", record)
