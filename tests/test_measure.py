import numpy as np
import pytest

from choral import measure


def test_slope_of_a_ramp():
    time = np.linspace(0, 40e-6, 401)
    signal = 0.3 + 8750.0 * time          # 0.35 V in 40 us
    assert measure.slope(time, signal, 5e-6, 35e-6) == pytest.approx(8750.0, rel=1e-9)


def test_slope_keeps_its_sign():
    time = np.linspace(0, 10e-6, 101)
    assert measure.slope(time, 1.0 - 100.0 * time, 1e-6, 9e-6) == pytest.approx(-100.0)


def test_slope_window_outside_record_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.slope(time, time, 5e-6, 20e-6)
    with pytest.raises(measure.MeasureError):
        measure.slope(time, time, 6e-6, 5e-6)


def test_mean_over_a_square_wave():
    time = np.array([0, 1e-6, 1e-6 + 1e-12, 3e-6])
    current = np.array([3e-6, 3e-6, 0.0, 0.0])
    # 3 uA for a third of the window
    assert measure.mean_over(np.linspace(0, 3e-6, 3001), np.interp(np.linspace(0, 3e-6, 3001), time, current),
                             0, 3e-6) == pytest.approx(1e-6, rel=1e-3)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-6, 100001)
    tau = 7.5e-6
    signal = 0.5 + 0.4 * np.exp(-time / tau)
    # 0.4 exp(-t/tau) = 1 mV at t = tau ln 400
    expected = tau * np.log(400.0)
    assert measure.settle_time(time, signal, 0.5, 1e-3, 0.0) == pytest.approx(expected, rel=1e-3)


def test_settle_time_from_below_and_from_a_later_start():
    time = np.linspace(0, 100e-6, 100001)
    signal = np.where(time < 10e-6, 0.0, 1.0 - np.exp(-(time - 10e-6) / 5e-6))
    expected = 5e-6 * np.log(100.0)       # within 1% of a unit step
    assert measure.settle_time(time, signal, 1.0, 0.01, 10e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_time_fails_when_not_settled():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.exp(-time / 20e-6), 0.0, 1e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 0.0, 0.0, 0.0)


def test_residual_pct_and_efficiency():
    assert measure.residual_pct(-35.0, 1750.0) == pytest.approx(-2.0)
    assert measure.efficiency_pct(-2.0) == pytest.approx(98.0)
    assert measure.efficiency_pct(2.0) == pytest.approx(98.0)
    with pytest.raises(measure.MeasureError):
        measure.residual_pct(1.0, -1750.0)
    with pytest.raises(measure.MeasureError):
        measure.residual_pct(1.0, 0.0)


def test_signal_error_subtraction_and_ratio():
    assert measure.signal_error_pct(0.35, 0.35, 0.175) == pytest.approx(0.0)
    # 3% lost to the ambient frame
    assert measure.signal_error_pct(0.3395, 0.35, 0.175) == pytest.approx(3.0)
    # clipping: both full frames stop at 0.25 V while the half beam still reaches 0.175 V
    assert measure.signal_error_pct(0.25, 0.25, 0.175) == pytest.approx(100 * (1 - 0.25 / 0.35))
    with pytest.raises(measure.MeasureError):
        measure.signal_error_pct(0.35, -0.35, 0.175)


def test_tracked_ceiling_of_a_clipping_follower():
    inputs = np.linspace(0.0, 1.2, 1201)
    # 2 mV offset, then the output stops following above 0.8 V
    outputs = np.minimum(inputs, 0.8 + 0.2 * (inputs - 0.8)) - 2e-3
    ceiling = measure.tracked_ceiling(inputs, outputs, reference=0.4)
    # 0.8 (1 - 0.2) error reaches 1 mV at 0.8 + 1.25 mV
    assert ceiling == pytest.approx(0.80125, abs=2e-4)


def test_tracked_ceiling_needs_a_rising_sweep_and_an_edge():
    inputs = np.linspace(0.0, 1.2, 121)
    with pytest.raises(measure.MeasureError):
        measure.tracked_ceiling(inputs[::-1], inputs[::-1], reference=0.4)
    with pytest.raises(measure.MeasureError):
        measure.tracked_ceiling(inputs, inputs, reference=0.4)


@pytest.mark.parametrize("values", [[97.0, 95.5, 99.0], [99.0, 95.5, 97.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "min") == 95.5
    assert measure.worst(values, "max") == 99.0
    with pytest.raises(measure.MeasureError):
        measure.worst([], "min")


def test_tracked_floor_of_a_clipping_follower():
    inputs = np.round(np.arange(0.4, -0.005, -0.01), 3)
    outputs = inputs + 0.002 + np.where(inputs < 0.12, (0.12 - inputs) * 0.5, 0.0)
    # the error grows by half the distance below 0.12 V, so it reaches 1 mV at 0.118 V
    assert measure.tracked_floor(inputs, outputs, reference=0.4) == pytest.approx(0.118, abs=1e-6)


def test_tracked_floor_bounds_by_the_sweep_and_needs_a_falling_sweep():
    inputs = np.round(np.arange(0.4, -0.005, -0.01), 3)
    assert measure.tracked_floor(inputs, inputs + 0.003, reference=0.4) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        measure.tracked_floor(inputs[::-1], inputs[::-1], reference=0.4)
    with pytest.raises(measure.MeasureError):
        measure.tracked_floor(inputs, inputs, reference=0.6)


def test_tracked_floor_takes_a_reference_read_back_a_hair_low():
    inputs = np.round(np.arange(0.4, -0.005, -0.01), 3)
    inputs[0] = 0.4 - 1e-9
    outputs = inputs + 0.002 + np.where(inputs < 0.12, (0.12 - inputs) * 0.5, 0.0)
    assert measure.tracked_floor(inputs, outputs, reference=0.4) == pytest.approx(0.118, abs=1e-6)
