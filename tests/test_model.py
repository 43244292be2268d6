import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from choral import measure, model, model_bench
from choral.phases import Frame

from test_waveform import write_table

CASES = Path(__file__).parent / "cases"

# Round numbers: 7 nA memorized at 2 nA, so n Ut is 35 mV and tau is 5 us.
HAND = model.Parameters(
    j=5e-9, gm=2e-7, gate_capacitance=1e-12, charge_switch=-2e-15, charge_dummy=0.3e-15, charge_unit=0.25e-15,
    summing_move=0.5, coupling=6e-4, droop=-0.4, drain_move=5e-3, output_conductance=1.5e-9,
    j_conductance=4e-12, gate_noise=1e-4, temperature=300.0)


# OPERATING POINT

def test_transconductance_follows_the_memorized_current():
    assert HAND.slope_voltage == pytest.approx(0.035)
    assert model.transconductance(HAND, 2e-9) == pytest.approx(2e-7)
    assert model.transconductance(HAND, 5e-9) == pytest.approx(10e-9 / 0.035)


def test_summing_move_shrinks_as_the_gate_rises():
    assert model.summing_move(HAND, 2e-9) == pytest.approx(0.5)
    assert model.summing_move(HAND, 5e-9) == pytest.approx(0.5 - 0.035 * math.log(10 / 7))


@pytest.mark.parametrize("code, units", [(0, 0), (1, 1), (4, 4), (10, 10), (15, 15)])
def test_trim_charge_has_binary_weights(code, units):
    assert model.trim_charge(HAND, code) == pytest.approx(units * 0.25e-15)


# ERROR TERMS

def test_injection():
    # -(gm / C) times the charge: -1.7 fC at code 0, -0.45 fC at code 5
    assert model.injection(HAND, 2e-9, 0) == pytest.approx(340e-12)
    assert model.injection(HAND, 2e-9, 5) == pytest.approx(90e-12)


def test_coupling():
    assert model.coupling(HAND, 2e-9) == pytest.approx(-60e-12)


def test_leakage_is_read_at_mid_window():
    # the window runs from 3 us into integrate to 1 us before hold; G is read 0.2 us before integrate
    assert model.droop_time(40) == pytest.approx(21.2e-6)
    assert model.droop_time(255) == pytest.approx(128.7e-6)
    assert model.leakage(HAND, 2e-9) == pytest.approx(2e-7 * 0.4 * 21.2e-6)
    assert model.leakage(HAND, 2e-9, 255) > 6 * model.leakage(HAND, 2e-9)


def test_drain_and_j():
    assert HAND.cascode_gain == pytest.approx(100)
    assert model.drain(HAND, 2e-9) == pytest.approx(-7.5e-12)
    assert model.j_change(HAND, 2e-9) == pytest.approx(-2e-12)


def test_settling():
    carried = 7e-9 * math.exp(-60e-6 / 5e-6)
    assert model.settling(HAND, 2e-9) == pytest.approx(-carried, rel=1e-3)
    assert model.settling(HAND, 2e-9, memorize=30) == pytest.approx(-7e-9 * math.exp(-6), rel=1e-3)


def test_residual_is_the_sum_of_its_terms():
    expected = 340e-12 - 60e-12 + 2e-7 * 0.4 * 21.2e-6 - 7.5e-12 - 2e-12 - 7e-9 * math.exp(-12)
    assert model.residual(HAND, 2e-9, 0) == pytest.approx(expected, rel=1e-6)
    assert model.efficiency_pct(HAND, 2e-9, 0) == pytest.approx(100 - 100 * expected / 2e-9, rel=1e-9)


def test_step_is_one_unit_through_gm_over_c():
    assert model.step(HAND) == pytest.approx(50e-12)
    assert model.residual(HAND, 2e-9, 6) - model.residual(HAND, 2e-9, 7) == pytest.approx(50e-12)


# NOISE

def test_noise_terms():
    assert model.gate_sample(HAND, 2e-9) == pytest.approx(20e-12)
    assert model.shot_memorize(HAND, 2e-9) == pytest.approx(math.sqrt(2 * model.CHARGE * 2e-9 * 5e4))
    assert model.window() == pytest.approx(36e-6)
    assert model.shot_integrate(2e-9) == pytest.approx(math.sqrt(1.2 * model.CHARGE * 2e-9 / 36e-6))
    assert model.kt_over_c(HAND) == pytest.approx(math.sqrt(model.BOLTZMANN * 300 / 1e-12))
    budget = model.noise_budget(HAND, 2e-9)
    parts = [value for name, value in budget.items() if name != "total_estimate"]
    assert budget["total_estimate"] == pytest.approx(math.sqrt(sum(value**2 for value in parts)))


def test_slope_of_a_random_walk_has_six_fifths_the_variance():
    rng = np.random.default_rng(3)
    time = np.linspace(0.0, 1.0, 201)
    slopes = [measure.slope(time, np.concatenate([[0.0], np.cumsum(rng.normal(0, 0.1, 200))]), 0.0, 1.0)
              for _ in range(4000)]
    # 200 steps of variance 0.01 in unit time: an end-to-end difference has variance 2
    assert np.var(slopes) / (0.1**2 * 200) == pytest.approx(6 / 5, rel=0.08)


# SEARCH

def crossing_at(zero):
    """Parameters whose residual at 2 nA crosses zero at a fractional code."""
    others = model.residual(HAND, 2e-9, 0) - model.injection(HAND, 2e-9, 0)
    charge = others / (2e-7 / 1e-12) - zero * HAND.charge_unit
    return replace(HAND, charge_switch=charge - HAND.charge_dummy)


@pytest.mark.parametrize("zero, expected", [(6.3, 6), (6.7, 7), (0.2, 0), (14.9, 15)])
def test_search_on_the_model(zero, expected):
    p = crossing_at(zero)
    assert model.residual(p, 2e-9, 0) > 0
    code, neighbour, residuals = model.search_model(p)
    assert code == expected
    assert abs(code - neighbour) == 1
    assert residuals[code] == pytest.approx(model.residual(p, 2e-9, code))


def test_worst_efficiency_in_both_orders():
    p = crossing_at(6.3)
    frames = (Frame(), Frame(integrate=255))
    each = [model.efficiency_pct(p, ambient, 6, frame) for ambient in (1e-9, 5e-9) for frame in frames]
    forward = model.worst_efficiency_pct(p, 6, (1e-9, 5e-9), frames)
    backward = model.worst_efficiency_pct(p, 6, (5e-9, 1e-9), frames[::-1])
    assert forward == backward == min(each)
    assert min(each) < max(each)


def test_off_probability_falls_with_frames():
    p = crossing_at(6.3)
    residuals = {code: model.residual(p, 2e-9, code) for code in range(16)}
    noiseless = model.off_probability(residuals, 1e-18, 1, trials=200)
    assert noiseless == 0
    one = model.off_probability(residuals, 20e-12, 1, trials=2000)
    many = model.off_probability(residuals, 20e-12, 16, trials=2000)
    assert one > 0.05 > many
    frames, table = model.frames_needed(residuals, 20e-12)
    assert table[frames] < model.RARE
    assert all(table[count] >= model.RARE for count in table if count < frames)


# BENCH READINGS

def test_slope_mean_is_what_a_slope_of_the_integral_reads():
    time = np.linspace(0.0, 1.0, 4001)
    current = 1.0 + 5.0 * np.exp(-time / 0.02) + 0.3 * np.sin(7 * time)
    integral = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])
    assert model_bench.slope_mean(time, current, 0.0, 1.0) == pytest.approx(
        measure.slope(time, integral, 0.0, 1.0), rel=1e-4)
    # a ring in the first 5% of the window counts for under 1% of its height
    ring = (time < 0.05).astype(float)
    assert model_bench.slope_mean(time, ring, 0.0, 1.0) == pytest.approx(0.00725, rel=0.02)


FRAME = Frame()


def write_edges(folder, sample_step, hold=False):
    """A synthetic table: G steps at the sample and connect edges and droops; X, the drain and J move."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.linspace(0.0, FRAME.hold_start, 20001)
    after_sample = time > FRAME.sample_start
    after_connect = time > FRAME.connect_start
    gate = 0.47 + sample_step * after_sample + 3e-4 * after_connect
    gate = gate - 0.3 * np.clip(time - FRAME.connect_start, 0, None)
    summing = np.where(after_connect, 0.99, 0.47)
    drain = np.where(after_connect, 0.185, 0.18)
    j_line = np.where(after_connect, 4.9e-9 - 2e-12, 4.9e-9)
    write_table(folder / "edges.dat", ["time", model_bench.GATE, model_bench.DRAIN, model_bench.SUMMING,
                                       model_bench.J_PROBE], [time, gate, drain, summing, j_line])


def write_rest(folder, gm=1.6e-7, capacitance=1.1e-12, output=1.4e-9, log=True):
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.array([10.0, 1e2, 1e3, 1e4, 1e5])
    impedance = 1 / (gm + 2j * np.pi * frequency * capacitance)
    write_table(folder / "admittance.dat", ["frequency", "gate_real", "gate_imag"],
                [frequency, impedance.real, impedance.imag])
    drain = np.full(frequency.size, 0.8)
    write_table(folder / "cascode.dat", ["frequency", "gate_real", "drain_real"],
                [frequency, -output / gm * drain, drain])
    if log:
        (folder / "ngspice.log").write_text("onoise_total = 1.0e-04\n")


def synthetic_run(folder):
    write_edges(folder / "hold", -1.3e-3, hold=True)
    write_edges(folder / "full", -1.3e-3 + 15 * 0.25e-3)
    write_edges(folder / "switch", -1.6e-3)
    write_rest(folder / "rest")


def test_parameters_from_a_synthetic_run(tmp_path):
    synthetic_run(tmp_path)
    p = model_bench.read_parameters(tmp_path, 300.0)
    assert p.gm == pytest.approx(1.6e-7, rel=1e-6)
    assert p.gate_capacitance == pytest.approx(1.1e-12, rel=1e-3)
    assert p.output_conductance == pytest.approx(1.4e-9, rel=1e-6)
    assert p.charge_switch == pytest.approx(-1.6e-3 * p.gate_capacitance, rel=1e-3)
    assert p.charge_dummy == pytest.approx(0.3e-3 * p.gate_capacitance, rel=1e-3)
    assert p.charge_unit == pytest.approx(0.25e-3 * p.gate_capacitance, rel=1e-3)
    assert p.summing_move == pytest.approx(0.52, rel=1e-6)
    assert p.coupling == pytest.approx(3e-4 / 0.52, rel=1e-3)
    assert p.droop == pytest.approx(-0.3, rel=1e-3)
    assert p.drain_move == pytest.approx(5e-3, rel=1e-6)
    assert p.j_conductance == pytest.approx(2e-12 / 0.52, rel=1e-3)
    assert p.gate_noise == pytest.approx(1e-4)
    assert p.j == pytest.approx(4.9e-9)


def test_missing_edge_table_fails(tmp_path):
    synthetic_run(tmp_path)
    (tmp_path / "switch" / "edges.dat").unlink()
    with pytest.raises(model_bench.BenchError, match="no such table"):
        model_bench.read_parameters(tmp_path, 300.0)


def test_garbled_edge_table_fails(tmp_path):
    synthetic_run(tmp_path)
    shutil.copy(CASES / "model_garbled_edges.dat", tmp_path / "full" / "edges.dat")
    with pytest.raises(model_bench.BenchError, match="unparsed value"):
        model_bench.read_parameters(tmp_path, 300.0)


def test_short_edge_table_fails(tmp_path):
    synthetic_run(tmp_path)
    shutil.copy(CASES / "model_short_edges.dat", tmp_path / "hold" / "edges.dat")
    with pytest.raises((model_bench.BenchError, measure.MeasureError)):
        model_bench.read_parameters(tmp_path, 300.0)


def test_missing_noise_figure_fails(tmp_path):
    synthetic_run(tmp_path)
    shutil.copy(CASES / "model_no_noise.log", tmp_path / "rest" / "ngspice.log")
    with pytest.raises(model_bench.BenchError, match="no figure onoise_total"):
        model_bench.read_parameters(tmp_path, 300.0)


def test_missing_admittance_fails(tmp_path):
    synthetic_run(tmp_path)
    (tmp_path / "rest" / "admittance.dat").unlink()
    with pytest.raises(model_bench.BenchError):
        model_bench.read_parameters(tmp_path, 300.0)


def test_temperature_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* run at ss\n.option gmin=1e-15\n.temp 0\n.param vdd=1.62\n")
    assert model_bench.temperature(header) == pytest.approx(273.15)
    header.write_text("* no temperature\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.temperature(header)


def test_column_keeps_one_probed_tile():
    text = model_bench.column_text()
    assert text.count("IB_PIXEL") == 2 and text.count("VCN_TILE") == 2
    assert " X1 RST SUB_N SAMP DUMF DUM0 " in text
    alone = model_bench.column_text("VSSA")
    assert " X1 RST SUB_N SAMP VSSA DUM0 " in alone and " X1 RST SUB_N SAMP DUMF DUM0 " not in alone


def test_held_frame_keeps_reset_on():
    levels = model_bench.HeldFrame().levels()
    assert levels["ph_rst"] == [(0.0, 1)]
    assert levels["ph_samp"] == Frame().levels()["ph_samp"]
