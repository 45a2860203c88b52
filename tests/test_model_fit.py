import math
import numpy as np
import pytest

from scstage import measure, model_fit
from scstage.measure import MeasurementError

EDGE = 50.75e-9
STEP = 0.05e-9


def phase(start, target, rate=0.09e9, tau=2.4e-9, delay=2.5e-9, kick=0.0, length=48e-9):
    """One amplification phase of the model's shape, with a decaying kick at the edge."""
    t = np.arange(0, length, STEP)
    error = target - start
    linear = rate * tau
    direction = np.sign(error)
    slewing = max(abs(error) - linear, 0.0) / rate
    after = t - delay
    value = np.where(after <= 0, start,
                     np.where(after < slewing, start + direction * rate * after,
                              target - direction * min(linear, abs(error))
                              * np.exp(-np.clip(after - slewing, 0, None) / tau)))
    value = value + kick * np.exp(-t / 0.5e-9)
    return EDGE + t, value


def with_clock(time, value):
    phi2 = np.where((time >= EDGE) & (time < EDGE + 48e-9), 1.2, 0.0)
    before = np.arange(0, EDGE, STEP)
    return (np.concatenate([before, time]), np.concatenate([np.full(before.size, value[0]), value]),
            np.concatenate([np.zeros(before.size), phi2]))


@pytest.mark.parametrize("tau", [1.2e-9, 2.4e-9])
def test_time_constant_of_a_small_step_with_a_kick(tau):
    time, value, _ = with_clock(*phase(0.0, 0.1, tau=tau, kick=0.03))
    assert model_fit.time_constant(time, value, EDGE, 0.1) == pytest.approx(tau, rel=0.01)


def test_time_constant_refuses_a_phase_without_a_tail():
    time, value, _ = with_clock(*phase(0.0, 0.1))
    flat = np.full_like(value, 0.1)
    with pytest.raises(MeasurementError):
        model_fit.time_constant(time, flat, EDGE, 0.1)


@pytest.mark.parametrize("start, target", [(0.45, -0.45), (-0.45, 0.45)])
@pytest.mark.parametrize("rate", [0.09e9, 0.045e9])
def test_slew_rate_and_dead_time_in_both_directions(start, target, rate):
    time, value, _ = with_clock(*phase(start, target, rate=rate, delay=2.5e-9))
    found = model_fit.slew(time, value, EDGE, start)
    assert found.rate == pytest.approx(rate, rel=0.01)
    assert found.delay == pytest.approx(2.5e-9, abs=0.05e-9)
    assert found.final == pytest.approx(target, abs=1e-5)


def test_slew_refuses_a_step_that_does_not_move():
    time, value, _ = with_clock(*phase(0.2, 0.2))
    with pytest.raises(MeasurementError):
        model_fit.slew(time, value, EDGE, 0.2)


def test_phase_edge_and_read():
    time, value, phi2 = with_clock(*phase(0.0, 0.4))
    edge = measure.phase_start(time, phi2, EDGE + 0.3e-9)
    assert edge == pytest.approx(EDGE, abs=STEP)
    assert model_fit.read(time, value, edge) == pytest.approx(0.4, abs=1e-6)
    with pytest.raises(MeasurementError):
        measure.phase_start(time, phi2, EDGE + 10e-9)


@pytest.mark.parametrize("high, low, input_high, input_low", [(0.45, -0.44, 0.225, -0.225),
                                                              (-0.44, 0.45, -0.225, 0.225)])
def test_gain_in_either_order(high, low, input_high, input_low):
    assert model_fit.closed_loop_gain(high, low, input_high, input_low) == pytest.approx(0.89 / 0.45)


@pytest.mark.parametrize("levels", [(0.45, -0.45, 0.1, 0.1), (0.45, -0.45, 0.45, -0.45), (0.45, -0.45, -0.225, 0.225)])
def test_gain_refuses_equal_inputs_and_a_gain_far_from_two(levels):
    with pytest.raises(MeasurementError):
        model_fit.closed_loop_gain(*levels)


def test_agreement_takes_the_worst_point_of_the_window_only():
    time, value, _ = with_clock(*phase(-0.45, 0.45))
    model_time = np.arange(0, 48e-9, STEP)
    model = np.interp(EDGE + model_time, time, value)
    model[np.argmin(np.abs(model_time - 42e-9))] += 1e-4
    model[np.argmin(np.abs(model_time - 20e-9))] += 1e-2
    assert model_fit.agreement(time, value, EDGE, model_time, model) == pytest.approx(1e-4 / 0.8 * 100, rel=1e-3)


def test_agreement_refuses_a_model_record_short_of_the_window():
    time, value, _ = with_clock(*phase(-0.45, 0.45))
    model_time = np.arange(0, 42e-9, STEP)
    with pytest.raises(MeasurementError):
        model_fit.agreement(time, value, EDGE, model_time, np.zeros(model_time.size))


@pytest.mark.parametrize("noise", [1e-4, 2e-4])
def test_sndr_of_a_sine_with_known_noise(noise):
    samples = 4096
    generator = np.random.default_rng(7)
    record = 0.356 * np.sin(2 * np.pi * 67 * np.arange(samples) / samples) + generator.normal(0, noise, samples)
    expected = 10 * np.log10((0.356 ** 2 / 2) / noise ** 2)
    assert model_fit.sndr(record, 67) == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("record, cycles", [(np.sin(2 * np.pi * 64 * np.arange(1024) / 1024), 64),
                                            (np.full(1024, np.nan), 67),
                                            (np.zeros(8), 3)])
def test_sndr_refuses_a_record_that_is_not_coherent_or_garbled(record, cycles):
    with pytest.raises(MeasurementError):
        model_fit.sndr(record, cycles)


@pytest.mark.parametrize("start, target", [(-0.45, 0.45), (0.45, -0.45)])
def test_response_slews_then_settles_either_way(start, target):
    delay, rate, tau = 2e-9, 0.1e9, 2e-9
    assert model_fit.response(start, target, 1e-9, delay, rate, tau) == start
    # 0.9 V less the 0.2 V linear range slews in 7 ns, so at 5 ns after the dead time it is still slewing
    assert model_fit.response(start, target, 7e-9, delay, rate, tau) == pytest.approx(
        start + (target - start) / 0.9 * 0.5)
    after = model_fit.response(start, target, 9e-9 + 2 * tau, delay, rate, tau)
    assert after - target == pytest.approx((start - target) / 0.9 * 0.2 * math.exp(-2))


def test_response_of_a_small_step_is_exponential():
    assert model_fit.response(0.0, 0.1, 5e-9, 1e-9, 0.1e9, 2e-9) == pytest.approx(0.1 * (1 - math.exp(-2)))
