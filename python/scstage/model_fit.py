"""Parameters of the stage's real-number model, from transistor records.

Each function takes numpy arrays in SI units and raises MeasurementError
instead of returning a figure that cannot be trusted.
"""

import math
from dataclasses import dataclass

import numpy as np

from scstage.measure import (FULL_SCALE, READ_DELAY, READ_DELAY_20, MeasurementError, check_record, crossings,
                             interpolate)

TAU_WINDOW = (1e-1, 1e-2)
MIN_TAU_POINTS = 10
SLEW_FRACTIONS = (0.25, 0.6)


@dataclass(frozen=True)
class Timing:
    """Instants after the phi2 edge at one sampling rate: the read, the end of
    the phase over which the final value is taken, and the agreement window."""

    read_delay: float
    final_window: tuple
    agreement_window: tuple


TEN = Timing(READ_DELAY, (45e-9, 47e-9), (40e-9, 47.5e-9))
# at 20 MS/s the phase ends 22.75 ns after the edge, so the final value is
# taken over its last 1.5 ns
TWENTY = Timing(READ_DELAY_20, (21e-9, 22.5e-9), (20e-9, 22.5e-9))


@dataclass(frozen=True)
class Slew:
    rate: float
    delay: float
    start: float
    final: float


def read(time, vout_d, edge, delay=TEN.read_delay):
    """The output at the read instant of the phase that starts at edge."""
    time, vout_d = check_record(time, vout_d)
    return float(interpolate(time, vout_d, [edge + delay], "the read instant is")[0])


def final_value(time, vout_d, edge, window=TEN.final_window):
    """Mean output over the end of the phase, the value that the exponential approaches."""
    time, vout_d = check_record(time, vout_d)
    start, stop = edge + window[0], edge + window[1]
    inside = (time >= start) & (time <= stop)
    if stop > time[-1] or inside.sum() < 2:
        raise MeasurementError(f"the record has no points from {start:.6g} s to {stop:.6g} s")
    return float(np.mean(vout_d[inside]))


def closed_loop_gain(high, low, input_high, input_low):
    """Gain between two dc levels, output over input, both differential."""
    if input_high == input_low:
        raise MeasurementError("the two input levels are equal")
    gain = (high - low) / (input_high - input_low)
    if not 1.5 < gain < 2.5:
        raise MeasurementError(f"a gain of {gain:.4g} is no gain of 2 stage")
    return gain


def memory(after_step, before_step, settled):
    """Share of the previous sample's distance that a sample keeps.

    after_step is read in the phase that follows a large step from
    before_step, settled in the next phase at the same input.
    """
    distance = before_step - settled
    if abs(distance) < 0.1:
        raise MeasurementError(f"a step of {distance:.4g} V is too small to show the memory")
    share = (after_step - settled) / distance
    if not -0.01 < share < 0.01:
        raise MeasurementError(f"a memory of {share:.4g} of the step is no settled stage")
    return float(share)


def response(start, target, t, delay, rate, tau):
    """The model's output t seconds after the phi2 edge: dead time, slew while the
    error exceeds rate * tau, then exponential, as rtl/sc_gain_stage_model.sv has it."""
    t = t - delay
    error = target - start
    linear = rate * tau
    if t <= 0:
        return start
    if abs(error) <= linear:
        return target - error * math.exp(-t / tau)
    direction = math.copysign(1.0, error)
    slewing = (abs(error) - linear) / rate
    if t < slewing:
        return start + direction * rate * t
    return target - direction * linear * math.exp(-(t - slewing) / tau)


def time_constant(time, vout_d, edge, step, window=TAU_WINDOW, timing=TEN):
    """Closed-loop time constant from the exponential tail of a small step.

    The error against the final value is fitted as a straight line in its
    logarithm over the points where it lies between window[0] and window[1]
    times the step, after its last excursion above window[0]. Returns tau in s.
    """
    time, vout_d = check_record(time, vout_d)
    if step == 0:
        raise MeasurementError("the step is zero")
    final = final_value(time, vout_d, edge, timing.final_window)
    phase = (time > edge) & (time <= edge + timing.final_window[0])
    times, error = time[phase], np.abs(vout_d[phase] - final) / abs(step)
    above = np.flatnonzero(error > window[0])
    if above.size == 0:
        raise MeasurementError(f"the error never exceeds {window[0]:g} of the step, so there is no tail to fit")
    times, error = times[above[-1] + 1:], error[above[-1] + 1:]
    below = np.flatnonzero(error < window[1])
    if below.size:
        times, error = times[:below[0]], error[:below[0]]
    if times.size < MIN_TAU_POINTS:
        raise MeasurementError(f"{times.size} points in the tail, fewer than {MIN_TAU_POINTS}")
    slope, _ = np.polyfit(times, np.log(error), 1)
    if not slope < 0:
        raise MeasurementError("the error does not decay over the tail")
    return float(-1 / slope)


def slew(time, vout_d, edge, start, fractions=SLEW_FRACTIONS, timing=TEN):
    """Slew rate and dead time of a large step from the previous sample's value start.

    The rate is the mean slope between the first crossings of fractions[0] and
    fractions[1] of the move after edge. The dead time is where that line
    leaves start, after edge.
    """
    time, vout_d = check_record(time, vout_d)
    final = final_value(time, vout_d, edge, timing.final_window)
    move = final - start
    if move == 0:
        raise MeasurementError("the step does not move the output")
    instants = []
    for fraction in fractions:
        level = start + fraction * move
        found = crossings(time, vout_d, level, rising=move > 0)
        found = found[found > edge]
        if found.size == 0:
            raise MeasurementError(f"the output never crosses {fraction:g} of its move after the edge")
        instants.append(float(found[0]))
    if not instants[1] > instants[0]:
        raise MeasurementError("the crossings of the move are out of order")
    rate = (fractions[1] - fractions[0]) * abs(move) / (instants[1] - instants[0])
    delay = instants[0] - fractions[0] * abs(move) / rate - edge
    return Slew(rate=float(rate), delay=float(delay), start=float(start), final=float(final))


def agreement(time, vout_d, edge, model_time, model_vout_d, timing=TEN, full_scale=FULL_SCALE):
    """Largest difference of model and transistors over window after the edge, in % of full scale.

    model_time counts from the model's own phi2 edge. The window must
    contain the read instant.
    """
    time, vout_d = check_record(time, vout_d)
    model_time, model_vout_d = check_record(model_time, model_vout_d)
    window, read_delay = timing.agreement_window, timing.read_delay
    if not window[0] <= read_delay <= window[1]:
        raise MeasurementError("the agreement window does not contain the read instant")
    inside = (model_time >= window[0]) & (model_time <= window[1])
    if model_time[0] > window[0] or model_time[-1] < window[1] or inside.sum() < 2:
        raise MeasurementError("the model record does not cover the agreement window")
    instants = np.append(model_time[inside], read_delay)
    model = np.interp(instants, model_time, model_vout_d)
    transistors = interpolate(time, vout_d, edge + instants, "the agreement window is")
    return float(np.max(np.abs(model - transistors)) / full_scale * 100)


def sndr(samples, cycles):
    """SNDR in dB of a coherent sine record with cycles periods, dc left out."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 16 or not np.isfinite(samples).all():
        raise MeasurementError(f"{count} samples, or a sample that is not finite")
    if not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise MeasurementError(f"{cycles} cycles in {count} samples is not a coherent record")
    power = np.abs(np.fft.rfft(samples)) ** 2
    if count % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise MeasurementError("the record has no noise or distortion at all")
    return float(10 * np.log10(signal / rest))
