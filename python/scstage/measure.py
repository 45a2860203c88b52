"""Measurements on the bench records of the sample-and-gain stage.

Every function takes numpy arrays in SI units and raises MeasurementError
instead of returning a figure that cannot be trusted.
"""

from dataclasses import dataclass

import numpy as np

FULL_SCALE = 0.8
IDEAL_GAIN = 2.0
READ_DELAY = 45e-9
# the same instant at 20 MS/s, the end of the 22.5 ns phase
READ_DELAY_20 = 22.5e-9
START_SAMPLES = 12
DELAY_BOUNDS = (-5e-9, 20e-9)
SETTLE_BAND = 5e-4
EDGE_TOLERANCE = 1e-9
DROOP_WINDOW = 10e-6
DROOP_OFFSET = 0.1e-6
MIN_SDR_SAMPLES = 64
SPACING_TOLERANCE = 1e-3
CYCLE_TOLERANCE = 1e-3
COMMON_MODE_BAND = 10e-3


class MeasurementError(Exception):
    """A measurement could not be made, so no figure exists."""


@dataclass(frozen=True)
class SineResult:
    error_pct: float
    delay: float
    delay_bounds: tuple
    worst_sample: int
    samples: int
    note: str | None


@dataclass(frozen=True)
class SettleResult:
    settle_time: float
    edge: float
    final_value: float
    step: float
    band: float
    settled: bool
    end_error: float


@dataclass(frozen=True)
class LoopResult:
    pm_deg: float
    ugf_hz: float
    dc_gain_db: float


@dataclass(frozen=True)
class MemoryResult:
    error: float
    share: float
    step: float
    before: float
    after: float
    settled: float


@dataclass(frozen=True)
class SineFit:
    sdr_db: float
    amplitude: float
    phase: float
    offset: float
    residual_rms: float
    cycles: int
    samples: int


@dataclass(frozen=True)
class DroopResult:
    droop: float
    hold_start: float
    reference_time: float


def check_record(time, *signals):
    """Return the record as float arrays after checking that it is usable."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("the record needs at least two time points")
    if not np.isfinite(time).all() or (np.diff(time) <= 0).any():
        raise MeasurementError("record time is not finite and increasing")
    arrays = [time]
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasurementError(
                f"a signal has {signal.size} points against {time.size} time points"
            )
        if not np.isfinite(signal).all():
            raise MeasurementError("a signal contains NaN or infinity")
        arrays.append(signal)
    return arrays


def interpolate(time, signal, instants, what="an instant is"):
    """Interpolate a record linearly, refusing instants outside it."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError(
            f"{what} outside the record ({time[0]:.6g} s to {time[-1]:.6g} s)"
        )
    return np.interp(instants, time, signal)


def drift(time, vout_d, early, late):
    """Change of the output between two read instants a whole number of periods apart, in volts.

    With the same input at both reads, a stage in its periodic steady state
    gives the same output, so this is how far it still was from that state.
    """
    if not late > early:
        raise MeasurementError(f"the late read at {late:.6g} s is not after the early one at {early:.6g} s")
    time, vout_d = check_record(time, vout_d)
    first, second = interpolate(time, vout_d, [early, late], "a drift read is")
    return float(abs(second - first))


def crossings(time, signal, threshold, rising=True):
    """Times at which a signal crosses a threshold, interpolated linearly."""
    before, after = signal[:-1], signal[1:]
    if rising:
        index = np.flatnonzero((before < threshold) & (after >= threshold))
    else:
        index = np.flatnonzero((before >= threshold) & (after < threshold))
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_threshold(clock, name):
    """Half the clock's maximum, the level at which its edges are taken."""
    high = float(np.max(clock))
    if high <= 0:
        raise MeasurementError(f"{name} never goes above 0 V")
    return high / 2


def sample_instants(time, phi1, phi2, skip=START_SAMPLES, read_delay=READ_DELAY):
    """Sampling and read instants of every complete sample in a clocked record.

    A sample is taken at a falling edge of the bench phi1 and read
    read_delay after the next rising edge of the bench phi2. The first skip
    samples are start-up and are dropped, and so is a last sample whose read
    falls after the end of the record.
    """
    time, phi1, phi2 = check_record(time, phi1, phi2)
    falls = crossings(time, phi1, clock_threshold(phi1, "phi1"), rising=False)
    phi1_rises = crossings(time, phi1, clock_threshold(phi1, "phi1"))
    phi2_rises = crossings(time, phi2, clock_threshold(phi2, "phi2"))

    sample_times, read_times = [], []
    for number, fall in enumerate(falls):
        following = phi2_rises[phi2_rises > fall]
        if following.size == 0:
            if number == falls.size - 1:
                break
            raise MeasurementError(f"no phi2 rising edge after the phi1 falling edge at {fall:.6g} s")
        edge = following[0]
        if number + 1 < falls.size and edge > falls[number + 1]:
            raise MeasurementError(f"no phi2 rising edge between the phi1 falling edges at {fall:.6g} s "
                                   f"and {falls[number + 1]:.6g} s")
        if ((phi1_rises > fall) & (phi1_rises < edge)).any():
            raise MeasurementError(f"phi1 rises again between its falling edge at {fall:.6g} s "
                                   f"and the phi2 rising edge at {edge:.6g} s")
        read = edge + read_delay
        if read > time[-1]:
            if number == falls.size - 1:
                break
            raise MeasurementError(f"the read at {read:.6g} s is after the end of the record")
        sample_times.append(fall)
        read_times.append(read)

    if len(sample_times) <= skip:
        raise MeasurementError(
            f"{len(sample_times)} complete samples in the record, no more than the {skip} start-up samples"
        )
    return np.array(sample_times[skip:]), np.array(read_times[skip:])


def sine_error(
    time,
    vin_d,
    vout_d,
    sample_times,
    read_times,
    gain=IDEAL_GAIN,
    full_scale=FULL_SCALE,
    delay_bounds=DELAY_BOUNDS,
):
    """Worst read output against gain times the delayed sampled input.

    Each output read is compared with gain times the input at its sampling
    instant minus one delay. That delay is common to the whole record and is
    chosen within delay_bounds to minimise the worst error. Gain and offset
    are not fitted, so they stay in the error, which is given in percent of
    full_scale.
    """
    time, vin_d, vout_d = check_record(time, vin_d, vout_d)
    sample_times = np.asarray(sample_times, dtype=float)
    read_times = np.asarray(read_times, dtype=float)
    if sample_times.ndim != 1 or sample_times.size == 0:
        raise MeasurementError("no sampling instants")
    if read_times.shape != sample_times.shape:
        raise MeasurementError(
            f"{sample_times.size} sampling instants against {read_times.size} read instants"
        )
    if (np.diff(sample_times) <= 0).any() or (np.diff(read_times) <= 0).any():
        raise MeasurementError("sampling and read instants must increase")
    if (read_times <= sample_times).any():
        raise MeasurementError("an output read comes before its sampling instant")
    low, high = float(delay_bounds[0]), float(delay_bounds[1])
    if not low < high:
        raise MeasurementError(f"empty delay range {low:.6g} s to {high:.6g} s")

    reads = interpolate(time, vout_d, read_times, "a read instant is")
    interpolate(time, vin_d, [sample_times.min() - high, sample_times.max() - low],
                "a delayed sampling instant is")

    def worst(delays):
        shifted = sample_times[None, :] - delays[:, None]
        expected = gain * np.interp(shifted, time, vin_d)
        return np.abs(reads[None, :] - expected).max(axis=1)

    # coarse grid, then zoom on the best point
    delays = np.linspace(low, high, 1001)
    spacing = delays[1] - delays[0]
    best = delays[np.argmin(worst(delays))]
    for _ in range(6):
        delays = np.clip(np.linspace(best - 2 * spacing, best + 2 * spacing, 41), low, high)
        spacing /= 10
        best = delays[np.argmin(worst(delays))]

    errors = reads - gain * np.interp(sample_times - best, time, vin_d)
    worst_sample = int(np.argmax(np.abs(errors)))
    note = None
    tolerance = 1e-6 * (high - low)
    if best - low <= tolerance:
        note = f"the delay fit sits on its lower bound ({low * 1e9:g} ns)"
    elif high - best <= tolerance:
        note = f"the delay fit sits on its upper bound ({high * 1e9:g} ns)"
    return SineResult(
        error_pct=float(abs(errors[worst_sample]) / full_scale * 100),
        delay=float(best),
        delay_bounds=(low, high),
        worst_sample=worst_sample,
        samples=int(sample_times.size),
        note=note,
    )


def settling_time(time, vout_d, phi2, t0, final_value, band=SETTLE_BAND, edge_tolerance=EDGE_TOLERANCE,
                  held=False):
    """Settling time of the output in the amplification phase that starts near t0.

    The phase starts at the rising edge of the bench phi2 found within
    edge_tolerance of t0 and ends at the next falling edge, or at the end of
    the record if phi2 stays high or held is set (the stage's own phase held
    past the bench phase). The settling time runs from that rising edge to
    the last crossing of the band edge, after which the output stays within
    band times the final value of it. An output still outside the band at
    the end of the phase gives the phase's length, a lower bound, with
    settled false.
    """
    time, vout_d, phi2 = check_record(time, vout_d, phi2)
    if not np.isfinite(final_value):
        raise MeasurementError("the final value is not finite")
    if not np.isfinite(t0):
        raise MeasurementError("t0 is not finite")

    threshold = clock_threshold(phi2, "phi2")
    rises = crossings(time, phi2, threshold)
    if rises.size == 0:
        raise MeasurementError("phi2 never rises in the record")
    edge = float(rises[np.argmin(np.abs(rises - t0))])
    if abs(edge - t0) > edge_tolerance:
        raise MeasurementError(
            f"no phi2 rising edge within {edge_tolerance:.3g} s of t0 {t0:.9g} s "
            f"(nearest at {edge:.9g} s)"
        )
    falls = crossings(time, phi2, threshold, rising=False)
    falls = falls[falls > edge]
    end = float(falls[0]) if falls.size and not held else float(time[-1])
    if not end > edge:
        raise MeasurementError(f"the record ends at the phi2 edge, {edge:.9g} s")

    start_value, end_value = interpolate(time, vout_d, [edge, end], "the amplification phase is")
    step = abs(final_value - start_value)
    half_width = band * abs(final_value)

    inside = (time > edge) & (time < end)
    times = np.concatenate(([edge], time[inside], [end]))
    values = np.concatenate(([start_value], vout_d[inside], [end_value]))
    outside = np.abs(values - final_value) > half_width
    settled = not outside[-1]
    if not settled:
        crossing = end
    elif not outside.any():
        crossing = edge
    else:
        last = int(np.flatnonzero(outside)[-1])
        boundary = final_value + np.copysign(half_width, values[last] - final_value)
        fraction = (boundary - values[last]) / (values[last + 1] - values[last])
        crossing = times[last] + fraction * (times[last + 1] - times[last])
    return SettleResult(
        settle_time=float(crossing - edge),
        edge=edge,
        final_value=float(final_value),
        step=float(step),
        band=float(half_width),
        settled=settled,
        end_error=float(end_value - final_value),
    )


def tian_loop_gain(i1, v1, i2, v2):
    """Loop gain from the two probe runs of Tian's method.

    The probe sits in the loop as a voltage source between node p (its
    positive terminal) and node q, with a current source that drives into
    node p. Run 1 sets the voltage source to 1 V ac and the current source
    to 0, run 2 sets the current source to 1 A ac and the voltage source to
    0. In each run v is the voltage of node p and i the current that flows
    into the positive terminal of the voltage source, which is ngspice's
    i(vprobe).

    Let the rest of the circuit be the admittance matrix Y seen from q and
    p (currents into the circuit, order q then p). Solving both runs gives
    i1 = -det(Y)/S, v1 = (yqq + ypq)/S, i2 = (yqq + yqp)/S and v2 = 1/S, with
    S the sum of the four entries, so that

        D = 2 (i1 v2 - v1 i2) + v1 + i2 = (yqp + ypq)/S
        T = D / (1 - D) = -1 / (1 - 1/D) = (yqp + ypq) / (yqq + ypp)

    1 + T is S / (yqq + ypp), so 1 + T = 0 at the poles of the closed loop.
    The forward transmission yqp and the reverse transmission ypq both count.
    When the loop is unidirectional (ypq = 0), T is the return ratio of the
    loop broken at the probe with its own load on each side, and where node
    p also has no admittance of its own, T is the voltage injection ratio
    -v(q)/v(p) of run 1. The result does not change when the voltage source
    is turned round, as long as the current is injected at its positive
    terminal.

    A negative feedback loop has a positive real T at low frequency.
    """
    i1, v1, i2, v2 = (np.asarray(x, dtype=complex) for x in (i1, v1, i2, v2))
    with np.errstate(divide="ignore", invalid="ignore"):
        return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(frequency, i1, v1, i2, v2):
    """Phase margin, unity-gain frequency and low-frequency gain of a Tian probe.

    The loop gain must be above 1 at the first frequency with a phase within
    90 degrees of 0, and its magnitude must cross 1 exactly once in the
    sweep. The phase margin is 180 degrees plus the unwrapped phase at that
    crossing.
    """
    frequency = np.asarray(frequency, dtype=float)
    runs = [np.asarray(x, dtype=complex) for x in (i1, v1, i2, v2)]
    if frequency.ndim != 1 or frequency.size < 2:
        raise MeasurementError("the ac sweep needs at least two frequencies")
    if not np.isfinite(frequency).all() or (frequency <= 0).any() or (np.diff(frequency) <= 0).any():
        raise MeasurementError("frequencies must be positive and increasing")
    for quantity in runs:
        if quantity.shape != frequency.shape:
            raise MeasurementError("probe quantities and frequencies differ in length")
        if not np.isfinite(quantity).all():
            raise MeasurementError("a probe quantity contains NaN or infinity")
    for number, (current, voltage) in ((1, runs[:2]), (2, runs[2:])):
        if not (np.abs(current).any() or np.abs(voltage).any()):
            raise MeasurementError(f"run {number} carries no signal")
    if np.allclose(runs[0], runs[2]) and np.allclose(runs[1], runs[3]):
        raise MeasurementError("both runs hold the same data")

    gain = tian_loop_gain(*runs)
    if not np.isfinite(gain).all() or (gain == 0).any():
        raise MeasurementError("the loop gain is zero or infinite at some frequency")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise MeasurementError(
            f"loop gain phase {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, not near 0: "
            "positive feedback, or a probe sign is reversed"
        )
    if magnitude[0] <= 0:
        raise MeasurementError(f"low-frequency loop gain {magnitude[0]:.2f} dB is not above 0 dB")

    above = magnitude >= 0
    index = np.flatnonzero(above[:-1] != above[1:])
    if index.size == 0:
        raise MeasurementError(
            f"|T| never crosses 1 up to {frequency[-1]:.4g} Hz "
            f"(from {magnitude[0]:.1f} dB to {magnitude[-1]:.1f} dB)"
        )
    log_frequency = np.log10(frequency)
    fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    crossing = 10 ** (log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
    if index.size > 1:
        listed = ", ".join(f"{value:.4g} Hz" for value in crossing)
        raise MeasurementError(f"|T| crosses 1 {index.size} times, so the margin is ambiguous: {listed}")

    k, t = index[0], fraction[0]
    crossing_phase = phase[k] + t * (phase[k + 1] - phase[k])
    return LoopResult(
        pm_deg=float(180 + crossing_phase),
        ugf_hz=float(crossing[0]),
        dc_gain_db=float(magnitude[0]),
    )


def droop(time, vout_d, held, threshold, window=DROOP_WINDOW, offset=DROOP_OFFSET):
    """Largest change of the held output over the hold window.

    The window runs from the first rising edge of held through threshold to
    window after it. The output at offset after that edge is the reference,
    so that the edge's own kick is left out, and the droop is the largest
    absolute difference from it up to the end of the window. held must stay
    high through the whole window.
    """
    time, vout_d, held = check_record(time, vout_d, held)
    if not 0 <= offset < window:
        raise MeasurementError(f"the reference offset {offset:.3g} s is not inside the {window:.3g} s window")
    edges = crossings(time, held, threshold)
    if edges.size == 0:
        raise MeasurementError(f"held never rises through {threshold:.4g} V")
    start = float(edges[0])
    reference_time = start + offset
    stop = start + window
    if stop > time[-1]:
        raise MeasurementError(
            f"the record ends at {time[-1]:.6g} s, before the hold window ends at {stop:.6g} s"
        )

    inside = (time > start) & (time < stop)
    if (held[inside] < threshold).any():
        drop = time[inside][np.argmax(held[inside] < threshold)]
        raise MeasurementError(f"held falls at {drop:.6g} s, inside the hold window")
    reference, stop_value = np.interp([reference_time, stop], time, vout_d)
    later = (time > reference_time) & (time < stop)
    values = np.concatenate(([reference], vout_d[later], [stop_value]))
    return DroopResult(
        droop=float(np.abs(values - reference).max()),
        hold_start=start,
        reference_time=reference_time,
    )


def phase_start(time, phi2, expected, edge_tolerance=EDGE_TOLERANCE):
    """The rising edge of the bench phi2 within edge_tolerance of expected."""
    time, phi2 = check_record(time, phi2)
    rises = crossings(time, phi2, clock_threshold(phi2, "phi2"))
    if rises.size == 0:
        raise MeasurementError("phi2 never rises in the record")
    edge = float(rises[np.argmin(np.abs(rises - expected))])
    if abs(edge - expected) > edge_tolerance:
        raise MeasurementError(f"no phi2 rising edge within {edge_tolerance:.3g} s of {expected:.9g} s "
                               f"(nearest at {edge:.9g} s)")
    return edge


def memory(time, vout_d, phi2, step_edge, settled_edge, read_delay=READ_DELAY, edge_tolerance=EDGE_TOLERANCE):
    """Error that a large step leaves in the first sample after it.

    The sample amplified from the phi2 edge near step_edge is read
    read_delay after that edge and compared with the read of the later
    sample at settled_edge, which has the same input. The read of the phase
    before step_edge gives the previous sample, and step is the move from
    it to the settled read, which the caller judges (a bench with too small
    a step gives figures, not a stop). share is the error as a part of that
    move, positive when the sample keeps some of the previous one, and None
    when the output does not move at all.
    """
    time, vout_d, phi2 = check_record(time, vout_d, phi2)
    if not settled_edge > step_edge:
        raise MeasurementError(f"the settled sample at {settled_edge:.6g} s is not after the step at {step_edge:.6g} s")
    edge = phase_start(time, phi2, step_edge, edge_tolerance)
    reference = phase_start(time, phi2, settled_edge, edge_tolerance)
    rises = crossings(time, phi2, clock_threshold(phi2, "phi2"))
    earlier = rises[rises < edge - edge_tolerance]
    if earlier.size == 0:
        raise MeasurementError(f"no amplification phase before the one at {edge:.6g} s")
    before, after, settled = interpolate(time, vout_d, [earlier[-1] + read_delay, edge + read_delay,
                                                        reference + read_delay], "a read instant is")
    step = settled - before
    return MemoryResult(
        error=float(after - settled),
        share=float((after - settled) / -step) if step != 0 else None,
        step=float(step),
        before=float(before),
        after=float(after),
        settled=float(settled),
    )


def sine_fit(read_times, values, frequency, min_samples=MIN_SDR_SAMPLES):
    """Signal-to-distortion ratio of a coherently sampled sine, from a least-squares fit.

    The reads must be evenly spaced and hold a whole odd number of cycles of
    frequency that shares no factor with their count and lies below half
    the read rate, so that no harmonic folds onto the fundamental. Amplitude,
    phase and offset are fitted at the known frequency, and the ratio is that
    of the fitted sine's rms to the rms of what is left.
    """
    read_times = np.asarray(read_times, dtype=float)
    values = np.asarray(values, dtype=float)
    if read_times.ndim != 1 or values.shape != read_times.shape:
        raise MeasurementError(f"{read_times.size} read instants against {values.size} values")
    if not (np.isfinite(read_times).all() and np.isfinite(values).all()):
        raise MeasurementError("the reads contain NaN or infinity")
    samples = read_times.size
    if samples < min_samples:
        raise MeasurementError(f"{samples} reads, fewer than {min_samples}")
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"the input frequency {frequency!r} is not a positive number")

    spacing = np.diff(read_times)
    interval = float(spacing.mean())
    if interval <= 0 or np.abs(spacing - interval).max() > SPACING_TOLERANCE * interval:
        raise MeasurementError("the reads are not evenly spaced")
    exact = frequency * interval * samples
    cycles = int(round(exact))
    if abs(exact - cycles) > CYCLE_TOLERANCE:
        raise MeasurementError(f"the record holds {exact:.6g} cycles of the input, not a whole number")
    if not 0 < cycles < samples / 2:
        raise MeasurementError(f"{cycles} cycles in {samples} reads is not below half the read rate")
    if np.gcd(cycles, samples) != 1:
        raise MeasurementError(f"{cycles} cycles and {samples} reads share a factor, so the record repeats")

    angle = 2 * np.pi * cycles * np.arange(samples) / samples
    basis = np.column_stack((np.cos(angle), np.sin(angle), np.ones(samples)))
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ np.array([cosine, sine, offset])
    amplitude = float(np.hypot(cosine, sine))
    residual_rms = float(np.sqrt(np.mean(residual ** 2)))
    if amplitude <= 1e-9 * np.abs(values).max():
        raise MeasurementError("the reads hold no sine at the input frequency")
    if residual_rms == 0:
        raise MeasurementError("the reads are an exact sine, so they are not a simulated output")
    return SineFit(
        sdr_db=float(20 * np.log10(amplitude / np.sqrt(2) / residual_rms)),
        amplitude=amplitude,
        phase=float(np.arctan2(-sine, cosine)),
        offset=float(offset),
        residual_rms=residual_rms,
        cycles=cycles,
        samples=samples,
    )


@dataclass(frozen=True)
class ModeReference:
    differential: float
    common: float
    drift: float
    common_drift: float
    read_time: float


@dataclass(frozen=True)
class RecoveryResult:
    recovery_time: float
    differential_time: float
    common_time: float
    recovered: bool
    reads: int


def mode_changes(time, pin):
    """Rising and then falling edge of a mode pin that starts low and flips once each way."""
    time, pin = check_record(time, pin)
    threshold = clock_threshold(pin, "the mode pin")
    if pin[0] >= threshold:
        raise MeasurementError("the mode pin starts high, so its first change is not from 0 to 1")
    rises = crossings(time, pin, threshold)
    falls = crossings(time, pin, threshold, rising=False)
    if rises.size != 1 or falls.size != 1:
        raise MeasurementError(f"the mode pin rises {rises.size} and falls {falls.size} times, not once each")
    if not falls[0] > rises[0]:
        raise MeasurementError("the mode pin falls before it rises")
    return float(rises[0]), float(falls[0])


def check_between_samples(sample_times, read_times, change):
    """Refuse a pin change that is not after one sample's read and before the next sampling instant."""
    sample_times, read_times = np.asarray(sample_times, dtype=float), np.asarray(read_times, dtype=float)
    before = np.flatnonzero(read_times < change)
    if before.size == 0:
        raise MeasurementError(f"no read before the pin change at {change:.6g} s")
    following = sample_times[sample_times > read_times[before[-1]]]
    if following.size == 0 or following[0] <= change:
        raise MeasurementError(f"the pin change at {change:.6g} s is not between samples")


def mode_reference(time, vout_d, vout_c, read_times, change, span=2):
    """Settled outputs of a mode, from the last read before the change that ends it.

    The drifts are the changes of the differential and common-mode outputs
    from the read span reads earlier to that last read, at the same input.
    """
    time, vout_d, vout_c = check_record(time, vout_d, vout_c)
    read_times = np.asarray(read_times, dtype=float)
    before = read_times[read_times < change]
    if before.size <= span:
        raise MeasurementError(f"{before.size} reads before the pin change at {change:.6g} s, "
                               f"too few for a drift over {span}")
    early, late = before[-1 - span], before[-1]
    differential, common = (float(interpolate(time, signal, [late], "a reference read is")[0])
                            for signal in (vout_d, vout_c))
    return ModeReference(differential=differential, common=common, drift=drift(time, vout_d, early, late),
                         common_drift=drift(time, vout_c, early, late), read_time=float(late))


def recovery(read_times, differential, common, change, end, reference, band=SETTLE_BAND,
             common_band=COMMON_MODE_BAND):
    """Time from a pin change until every later read sits within both bands of the reference.

    Reads from the change to end count. The differential band is band times
    the reference's differential output and the common-mode band is
    common_band. A read outside either band that is the last one before end
    gives end minus the change, a lower bound, with recovered false.
    """
    read_times, differential, common = (np.asarray(values, dtype=float)
                                        for values in (read_times, differential, common))
    if not (read_times.shape == differential.shape == common.shape) or read_times.ndim != 1:
        raise MeasurementError(f"{read_times.size} read instants against {differential.size} differential "
                               f"and {common.size} common-mode values")
    if not (np.isfinite(read_times).all() and np.isfinite(differential).all() and np.isfinite(common).all()):
        raise MeasurementError("the reads contain NaN or infinity")
    if not end > change:
        raise MeasurementError(f"the stretch ends at {end:.6g} s, not after the pin change at {change:.6g} s")
    if not (np.isfinite(reference.differential) and np.isfinite(reference.common)):
        raise MeasurementError("the reference is not finite")
    inside = (read_times > change) & (read_times <= end)
    if not inside.any():
        raise MeasurementError(f"no read between the pin change at {change:.6g} s and {end:.6g} s")
    times = read_times[inside]

    def settled_after(outside):
        if outside[-1]:
            return end - change
        if not outside.any():
            return times[0] - change
        return times[np.flatnonzero(outside)[-1] + 1] - change

    differential_outside = np.abs(differential[inside] - reference.differential) > band * abs(reference.differential)
    common_outside = np.abs(common[inside] - reference.common) > common_band
    differential_time = settled_after(differential_outside)
    common_time = settled_after(common_outside)
    return RecoveryResult(
        recovery_time=float(max(differential_time, common_time)),
        differential_time=float(differential_time),
        common_time=float(common_time),
        recovered=not (differential_outside[-1] or common_outside[-1]),
        reads=int(times.size),
    )
