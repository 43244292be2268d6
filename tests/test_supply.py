import math
from pathlib import Path

import numpy as np
import pytest

from choral import supply, trim
from choral.measure import MeasureError
from choral.phases import Frame

from test_waveform import write_table

CASES = Path(__file__).parent / "cases"
REFERENCE = 8000.0     # V/s of a 2 nA beam, so 1 pA is 4 V/s


def sequence_out(slopes, sequence=supply.SEQUENCE, points_per_us=20):
    """OUT over a sequence: a ramp of each frame's slope while it integrates, held between."""
    frames = [item.lit.frame for item in sequence]
    starts, end = trim.starts(frames)
    time = np.linspace(0, end, int(end * 1e6 * points_per_us) + 1)
    out = np.full_like(time, 0.35)
    for start, frame, slope in zip(starts, frames, slopes):
        inside = (time >= start) & (time < start + frame.length)
        ramp = np.clip(time - start - frame.integrate_start, 0, frame.hold_start - frame.integrate_start)
        out[inside] = 0.35 + slope * ramp[inside]
    return time, out


def slopes_for(moves, quiet=None):
    """Slopes of SEQUENCE for quiet residuals and moves given in pA."""
    quiet = quiet or {1e-9: 5.0, 2e-9: -10.0}
    slopes = []
    for item in supply.SEQUENCE:
        if item.lit.beam:
            slopes.append(REFERENCE)
        else:
            moved = moves.get((item.disturbance, item.lit.ambient), 0.0) if item.disturbance else 0.0
            slopes.append((quiet[item.lit.ambient] + moved) * REFERENCE / 2000.0)
    return slopes


MOVES = {("ripple", 1e-9): 3.0, ("ripple", 2e-9): -5.0, ("step", 1e-9): -15.0, ("step", 2e-9): 25.0}


def test_moved_residual_known_answer():
    figures = supply.moved_figures(slopes_for(MOVES), supply.SEQUENCE)
    assert figures["residual_1n_pa"] == pytest.approx(5.0)
    assert figures["residual_2n_pa"] == pytest.approx(-10.0)
    assert figures["ripple_1n_pa"] == pytest.approx(3.0)
    assert figures["ripple_2n_pa"] == pytest.approx(5.0)
    assert figures["step_1n_pa"] == pytest.approx(15.0)
    assert figures["step_2n_pa"] == pytest.approx(25.0)
    assert figures["worst_pa"] == pytest.approx(25.0)


def test_rows_are_magnitudes_and_the_sign_is_kept_apart():
    figures = supply.moved_figures(slopes_for(MOVES), supply.SEQUENCE)
    assert figures["step_1n_signed_pa"] == pytest.approx(-15.0)
    assert figures["ripple_2n_signed_pa"] == pytest.approx(-5.0)
    assert figures["step_2n_signed_pa"] == pytest.approx(25.0)
    assert all(figures[name] >= 0 for name in ("step_1n_pa", "step_2n_pa", "ripple_1n_pa", "ripple_2n_pa"))


def test_the_same_figures_in_either_order():
    slopes = slopes_for(MOVES)
    forward = supply.moved_figures(slopes, supply.SEQUENCE)
    backward = supply.moved_figures(slopes[::-1], supply.SEQUENCE[::-1])
    assert forward == pytest.approx(backward)
    # the worst is the largest magnitude, whichever sign and place it has
    swapped = {("step", 2e-9): -15.0, ("step", 1e-9): 25.0}
    assert supply.moved_figures(slopes_for(swapped), supply.SEQUENCE)["worst_pa"] == pytest.approx(25.0)


def test_figures_from_the_waveform_of_the_whole_sequence(tmp_path):
    time, out = sequence_out(slopes_for(MOVES))
    write_table(tmp_path / "trim.dat", ["time", "v(out)"], [time, out])
    slopes = trim.read_slopes(tmp_path, [item.lit for item in supply.SEQUENCE])
    figures = supply.moved_figures(slopes, supply.SEQUENCE)
    assert figures["step_2n_signed_pa"] == pytest.approx(25.0, rel=1e-6)
    assert figures["ripple_1n_signed_pa"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("garble", ["short", "nan", "no_reference", "negative_reference", "no_quiet_frame",
                                    "two_references"])
def test_a_sequence_that_cannot_be_judged_fails(garble):
    slopes, sequence = slopes_for(MOVES), list(supply.SEQUENCE)
    if garble == "short":
        slopes = slopes[:-1]
    elif garble == "nan":
        slopes[3] = math.nan
    elif garble == "no_reference":
        slopes, sequence = slopes[1:], sequence[1:]
    elif garble == "negative_reference":
        slopes[0] = -REFERENCE
    elif garble == "no_quiet_frame":
        slopes, sequence = slopes[:1] + slopes[2:], sequence[:1] + sequence[2:]
    elif garble == "two_references":
        slopes, sequence = slopes[:1] + slopes, sequence[:1] + sequence
    with pytest.raises(MeasureError):
        supply.moved_figures(slopes, sequence)


def test_a_missing_or_garbled_table_fails(tmp_path):
    lits = [item.lit for item in supply.SEQUENCE]
    with pytest.raises(trim.TrimError):
        trim.read_slopes(tmp_path, lits)
    (tmp_path / "trim.dat").write_text((CASES / "garbled_value.dat").read_text())
    with pytest.raises(trim.TrimError):
        trim.read_slopes(tmp_path, lits)


def test_step_rises_at_the_beam_edge_of_its_frames():
    times = [time for time, _ in supply.step_points(supply.SEQUENCE)]
    assert np.all(np.diff(times) > 0)
    starts, end = trim.starts([item.lit.frame for item in supply.SEQUENCE])
    for start, item in zip(starts, supply.SEQUENCE):
        frame = item.lit.frame
        rise = start + frame.integrate_start
        before = supply.offset_at(supply.SEQUENCE, rise - 1e-9)
        after = supply.offset_at(supply.SEQUENCE, rise + 2 * trim.EDGE)
        held = supply.offset_at(supply.SEQUENCE, start + frame.hold_start + 1e-6)
        assert before == pytest.approx(0.0)
        if item.disturbance == "step":
            assert after == pytest.approx(0.02)
            assert held == pytest.approx(0.02)
        else:
            assert held == pytest.approx(0.0, abs=1e-12)
    assert supply.offset_at(supply.SEQUENCE, end + 2 * trim.EDGE) == pytest.approx(0.0)


def test_ripple_has_its_amplitude_and_frequency_during_integration_only():
    starts, _ = trim.starts([item.lit.frame for item in supply.SEQUENCE])
    windows = supply.ripple_windows(supply.SEQUENCE)
    rippled = [start for start, item in zip(starts, supply.SEQUENCE) if item.disturbance == "ripple"]
    assert len(windows) == len(rippled) == 2
    for (begin, stop), start in zip(windows, rippled):
        assert begin == pytest.approx(start + Frame().integrate_start)
        assert stop == pytest.approx(start + Frame().hold_start)
        inside = np.linspace(begin, stop, 4001)
        offsets = np.array([supply.offset_at(supply.SEQUENCE, time) for time in inside])
        assert offsets.max() == pytest.approx(0.01, rel=1e-3)
        assert offsets.min() == pytest.approx(-0.01, rel=1e-3)
        # the first crest a quarter period in
        assert supply.offset_at(supply.SEQUENCE, begin + 2.5e-6) == pytest.approx(0.01, rel=1e-6)
        rising = np.sum((offsets[1:-1][:-1] < 0) & (offsets[1:-1][1:] >= 0))
        assert rising == round((stop - begin) * 100e3) - 1
        assert supply.offset_at(supply.SEQUENCE, begin - 1e-6) == 0.0
        assert supply.offset_at(supply.SEQUENCE, stop + 1e-6) == 0.0


def test_supply_lines_carry_the_windows():
    lines = supply.supply_lines(supply.SEQUENCE)
    assert lines[0].startswith("vdda vdda supply_ripple0 pwl(0 {vdd}")
    assert "{vdd+0.02}" in lines[0]
    assert lines[-1] == "vphoto vphoto vdda 0"
    sines = [line.split() for line in lines if line.startswith("vripple")]
    windows = supply.ripple_windows(supply.SEQUENCE)
    assert len(sines) == 2 * len(windows)
    for (on, off), (begin, stop) in zip(zip(sines[0::2], sines[1::2]), windows):
        assert on[3:] == ["sin(0", "0.01", "100000", f"{begin:.9g})"]
        assert off[3:] == ["sin(0", "-0.01", "100000", f"{stop:.9g})"]
    # the chain of sources ends on ground
    assert sines[-1][2] == "0"


def test_a_ripple_cut_off_mid_period_fails():
    sequence = [supply.Disturbed(trim.Lit(1e-9, 0.0, Frame(integrate=45)), "ripple")]
    with pytest.raises(supply.SupplyError):
        supply.ripple_windows(sequence)


def test_unknown_disturbance_fails():
    with pytest.raises(supply.SupplyError):
        supply.step_points([supply.Disturbed(trim.Lit(1e-9), "dip")])


def test_recorded_code(tmp_path):
    record = tmp_path / "codes.spice"
    record.write_text(".param trim_code_tt=4 trim_code_ss=5 trim_code_ff=13\n")
    assert [trim.recorded_code(corner, record) for corner in ("tt", "ss", "ff")] == [4, 5, 13]


@pytest.mark.parametrize("text", ["", ".param trim_code_tt=4 trim_code_tt=5\n", ".param trim_code_tt=x\n",
                                  ".param trim_code_tt=16\n"])
def test_a_missing_or_garbled_record_fails(tmp_path, text):
    record = tmp_path / "codes.spice"
    record.write_text(text)
    with pytest.raises(trim.TrimError):
        trim.recorded_code("tt", record)
    with pytest.raises(trim.TrimError):
        trim.recorded_code("tt", tmp_path / "absent.spice")


def test_the_committed_record_has_every_corner():
    for corner in ("tt", "ss", "ff"):
        assert 0 < trim.recorded_code(corner) < trim.TOP_CODE


def test_bench_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert supply.main(["bench"]) != 0


def test_bench_fails_on_a_run_that_cannot_be_read(monkeypatch, tmp_path, capsys):
    def garbled(folder, name, code, frames, header, netlist, supplies=None):
        return trim.read_slopes(folder, frames)
    monkeypatch.setattr(trim, "simulate", garbled)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    assert supply.main(["bench"]) == 1
    assert "_pa =" not in capsys.readouterr().out


def test_frames_compare_only_at_equal_timing():
    long = Frame(integrate=255)
    sequence = [supply.Disturbed(trim.Lit(0.0, 2e-9)), supply.Disturbed(trim.Lit(1e-9)),
                supply.Disturbed(trim.Lit(1e-9, 0.0, long), "step")]
    with pytest.raises(MeasureError):
        supply.moved_figures([REFERENCE, 4.0, 8.0], sequence)
