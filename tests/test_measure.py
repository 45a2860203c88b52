import numpy as np
import pytest

from scstage import measure
from scstage.measure import MeasurementError

PERIOD = 100e-9
VDD = 1.2
AMPLITUDE = 0.2 * 10 ** (-1 / 20)
FREQUENCY = 312.5e3


def clock(time, delay, vdd=VDD):
    """Bench phase: 0.5 ns edges, 48 ns high at half swing."""
    shape_time = np.array([0, 0.5, 48.0, 48.5, 100.0]) * 1e-9
    shape = np.array([0, 1, 1, 0, 0])
    return vdd * np.interp((time - delay) % PERIOD, shape_time, shape)


def sine_record(gain=2.0, delay=3e-9, offset=0.0, sign=1.0, periods=36, glitches=None, tau=3e-9,
                amplitude=AMPLITUDE):
    """A sampled and amplified sine as the stage would give it.

    Sample k is taken at the k-th phi1 falling edge (48.25 ns + k periods);
    the output moves to it from the previous value after the next phi2
    rising edge with time constant tau and floats in phi1.
    """
    time = np.arange(0, periods * PERIOD, 0.25e-9)
    vin = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    falls = 48.25e-9 + PERIOD * np.arange(periods)
    rises = falls + 2e-9
    targets = sign * gain * amplitude * np.sin(2 * np.pi * FREQUENCY * (falls - delay)) + offset
    for number, size in (glitches or {}).items():
        targets[number + measure.START_SAMPLES] += size
    vout = np.zeros_like(time)
    previous = 0.0
    for number, (rise, target) in enumerate(zip(rises, targets)):
        end = rises[number + 1] if number + 1 < periods else np.inf
        window = (time >= rise) & (time < end)
        vout[window] = target + (previous - target) * np.exp(-(time[window] - rise) / tau)
        previous = target
    return time, vin, vout, clock(time, 0.0), clock(time, 50e-9)


def sine(gain=2.0, delay=3e-9, **options):
    time, vin, vout, phi1, phi2 = sine_record(gain=gain, delay=delay, **options)
    sample_times, read_times = measure.sample_instants(time, phi1, phi2)
    return measure.sine_error(time, vin, vout, sample_times, read_times)


# sine

def test_sample_instants_follow_phi1_fall_and_phi2_rise():
    time, _, _, phi1, phi2 = sine_record(periods=26)
    skip = measure.START_SAMPLES
    sample_times, read_times = measure.sample_instants(time, phi1, phi2)
    assert sample_times.size == 26 - skip
    assert sample_times[0] == pytest.approx(48.25e-9 + skip * PERIOD, abs=1e-12)
    assert read_times[0] == pytest.approx(50.25e-9 + 45e-9 + skip * PERIOD, abs=1e-12)


def test_sample_instants_drop_a_last_sample_without_its_read():
    time, _, _, phi1, phi2 = sine_record(periods=26)
    keep = time < 25 * PERIOD + 60e-9
    sample_times, _ = measure.sample_instants(time[keep], phi1[keep], phi2[keep])
    assert sample_times.size == 26 - measure.START_SAMPLES - 1


def test_ideal_stage_has_no_error_and_gives_its_delay():
    result = sine(delay=3e-9)
    assert result.error_pct < 1e-3
    assert result.delay == pytest.approx(3e-9, abs=0.02e-9)
    assert result.samples == 36 - measure.START_SAMPLES
    assert result.note is None


def test_offset_stays_in_the_error():
    assert sine(offset=2e-3).error_pct == pytest.approx(0.25, abs=2e-3)


def test_gain_error_stays_in_the_error():
    time, vin, _, _, _ = sine_record()
    result = sine(gain=2.004)
    worst = 0.004 * AMPLITUDE / 0.8 * 100
    assert worst * 0.9 < result.error_pct <= worst * 1.001


def test_gain_off_by_two_fails():
    assert 40 < sine(gain=4.0).error_pct < 45


def test_flipped_sign_fails():
    assert sine(sign=-1.0).error_pct > 80


def test_swapped_phases_fail():
    time, vin, vout, phi1, phi2 = sine_record()
    sample_times, read_times = measure.sample_instants(time, phi2, phi1)
    assert measure.sine_error(time, vin, vout, sample_times, read_times).error_pct > 1


def test_delay_beyond_the_bound_is_reported():
    result = sine(delay=30e-9)
    assert result.delay == pytest.approx(20e-9)
    assert "upper bound" in result.note
    assert result.error_pct > 0.3


@pytest.mark.parametrize("first, second, worst", [(3e-3, -5e-3, 1), (-5e-3, 3e-3, 0)])
def test_worst_sample_in_either_order(first, second, worst):
    # with no input the delay fit cannot trade one sample's error against another's
    result = sine(glitches={5: first, 12: second}, amplitude=0.0)
    assert result.error_pct == pytest.approx(0.625, abs=2e-3)
    assert result.worst_sample == (5, 12)[worst]


def test_garbled_output_fails():
    time, vin, vout, phi1, phi2 = sine_record(periods=26)
    vout[100] = np.nan
    sample_times, read_times = measure.sample_instants(time, phi1, phi2)
    with pytest.raises(MeasurementError, match="NaN"):
        measure.sine_error(time, vin, vout, sample_times, read_times)


def test_flat_clock_fails():
    time, _, _, phi1, _ = sine_record(periods=10)
    with pytest.raises(MeasurementError, match="phi2 never"):
        measure.sample_instants(time, phi1, np.zeros_like(time))


def test_too_few_samples_fail():
    time, _, _, phi1, phi2 = sine_record(periods=3)
    with pytest.raises(MeasurementError, match="start-up"):
        measure.sample_instants(time, phi1, phi2)


def test_signal_of_other_length_fails():
    time, vin, vout, phi1, phi2 = sine_record(periods=26)
    sample_times, read_times = measure.sample_instants(time, phi1, phi2)
    with pytest.raises(MeasurementError, match="points"):
        measure.sine_error(time, vin[:-1], vout, sample_times, read_times)


# settle

TAU = 4e-9
EDGE = 50.25e-9
EXACT = TAU * np.log(0.801 / (5e-4 * 0.4))


def settle_record(start=-0.401, final=0.4, tau=TAU, phi2_falls=True, bump=None):
    time = np.arange(0, 200e-9, 0.02e-9)
    after = time >= EDGE
    vout = np.full_like(time, start)
    vout[after] = final + (start - final) * np.exp(-(time[after] - EDGE) / tau)
    if bump:
        at, size = bump
        vout[(time >= at) & (time < at + 1e-9)] += size
    phi2 = clock(time, 50e-9)
    if not phi2_falls:
        phi2[time > 60e-9] = VDD
    return time, vout, phi2


def test_settling_of_an_exponential_step():
    time, vout, phi2 = settle_record()
    result = measure.settling_time(time, vout, phi2, 50e-9, 0.4)
    assert result.settle_time == pytest.approx(EXACT, abs=0.01e-9)
    assert result.edge == pytest.approx(EDGE, abs=1e-12)
    assert result.step == pytest.approx(0.8, abs=2e-3)


def test_settling_of_a_falling_step():
    time, vout, phi2 = settle_record(start=0.401, final=-0.4)
    result = measure.settling_time(time, vout, phi2, 50e-9, -0.4)
    assert result.settle_time == pytest.approx(EXACT, abs=0.01e-9)


def test_settling_counts_the_last_exit():
    time, vout, phi2 = settle_record(bump=(EDGE + 40e-9, 0.5e-3))
    result = measure.settling_time(time, vout, phi2, 50e-9, 0.4)
    assert result.settle_time == pytest.approx(41e-9, abs=0.05e-9)


def test_settling_with_phi2_held_runs_to_the_end_of_the_record():
    time, vout, phi2 = settle_record(tau=8e-9, phi2_falls=False)
    result = measure.settling_time(time, vout, phi2, 50e-9, 0.4)
    assert result.settle_time == pytest.approx(2 * EXACT, abs=0.02e-9)
    assert result.settled


def test_settling_in_the_held_phase_reads_past_the_bench_phase():
    time, vout, phi2 = settle_record(tau=8e-9)
    result = measure.settling_time(time, vout, phi2, 50e-9, 0.4, held=True)
    assert result.settle_time == pytest.approx(2 * EXACT, abs=0.02e-9)
    assert result.settled


def test_settling_beyond_the_phase_gives_the_phase_as_a_lower_bound():
    time, vout, phi2 = settle_record(tau=8e-9)
    result = measure.settling_time(time, vout, phi2, 50e-9, 0.4)
    assert not result.settled
    # bench phi2 falls 48 ns after its rising edge
    assert result.settle_time == pytest.approx(48e-9, abs=0.05e-9)
    assert result.end_error == pytest.approx(-0.801 * np.exp(-48e-9 / 8e-9), rel=0.02)


def test_small_step_is_measured_and_given():
    time, vout, phi2 = settle_record(start=-0.3)
    result = measure.settling_time(time, vout, phi2, 50e-9, 0.4)
    assert result.step == pytest.approx(0.7, abs=2e-3)
    assert result.settle_time == pytest.approx(TAU * np.log(0.7 / (5e-4 * 0.4)), abs=0.01e-9)


def test_t0_on_the_falling_edge_fails():
    time, vout, phi2 = settle_record()
    with pytest.raises(MeasurementError, match="no phi2 rising edge"):
        measure.settling_time(time, vout, phi2, 98e-9, 0.4)


def test_garbled_final_value_fails():
    time, vout, phi2 = settle_record()
    with pytest.raises(MeasurementError, match="final value"):
        measure.settling_time(time, vout, phi2, 50e-9, float("nan"))


# loop

def probe_runs(y_qq, y_qp, y_pq, y_pp, plus_at_p=True):
    """Probe quantities of both runs, solved from the circuit's admittances.

    The voltage source lies between p and q with its positive terminal at
    p (or at q), and the current is injected at that positive terminal.
    """
    runs = []
    for source_volts, injected in ((1.0, 0.0), (0.0, 1.0)):
        currents, voltages = [], []
        for index in range(np.size(y_qq)):
            y = np.array([[y_qq[index], y_qp[index]], [y_pq[index], y_pp[index]]])
            plus, minus = (1, 0) if plus_at_p else (0, 1)
            # unknowns v_q, v_p and the current i into the positive terminal
            matrix = np.zeros((3, 3), complex)
            matrix[:2, :2] = y
            matrix[plus, 2] = 1
            matrix[minus, 2] = -1
            matrix[2, plus], matrix[2, minus] = 1, -1
            right = np.zeros(3, complex)
            right[plus] = injected
            right[2] = source_volts
            solution = np.linalg.solve(matrix, right)
            voltages.append(solution[plus])
            currents.append(solution[2])
        runs += [np.array(currents), np.array(voltages)]
    return runs


FREQUENCY_SWEEP = np.logspace(3, 10, 351)


def two_pole(gm=1e-3, conductance=1e-6, pole=200e6, capacitance=1.59e-12, bridge=0.0):
    s = 2j * np.pi * FREQUENCY_SWEEP
    y_qq = conductance + s * (capacitance / 2 + bridge)
    y_pp = s * (capacitance / 2 + bridge)
    y_qp = gm / (1 + s / (2 * np.pi * pole)) - s * bridge
    y_pq = -s * bridge
    return y_qq, y_qp, y_pq, y_pp


def analytic_margin(gain, dominant, second):
    a, b = (2 * np.pi * dominant) ** 2, (2 * np.pi * second) ** 2
    x = np.roots([1 / (a * b), 1 / a + 1 / b, 1 - gain ** 2])
    unity = np.sqrt(x[x > 0].real.max())
    margin = 180 - np.degrees(np.arctan(unity / np.sqrt(a)) + np.arctan(unity / np.sqrt(b)))
    return margin, unity / (2 * np.pi)


def test_unidirectional_two_pole_loop():
    admittances = two_pole()
    result = measure.phase_margin(FREQUENCY_SWEEP, *probe_runs(*admittances))
    dominant = 1e-6 / (2 * np.pi * 1.59e-12)
    margin, unity = analytic_margin(1000, dominant, 200e6)
    assert result.pm_deg == pytest.approx(margin, abs=0.1)
    assert result.ugf_hz == pytest.approx(unity, rel=5e-3)
    assert result.dc_gain_db == pytest.approx(60, abs=0.01)


def test_loop_gain_with_reverse_transmission():
    y_qq, y_qp, y_pq, y_pp = two_pole(bridge=0.2e-12)
    gain = measure.tian_loop_gain(*probe_runs(y_qq, y_qp, y_pq, y_pp))
    assert np.allclose(gain, (y_qp + y_pq) / (y_qq + y_pp), rtol=1e-9)


def test_loop_gain_does_not_depend_on_the_probe_orientation():
    admittances = two_pole(bridge=0.2e-12)
    forward = measure.tian_loop_gain(*probe_runs(*admittances))
    turned = measure.tian_loop_gain(*probe_runs(*admittances, plus_at_p=False))
    assert np.allclose(forward, turned, rtol=1e-9)


def test_unidirectional_loop_gives_the_voltage_ratio_at_an_open_node():
    y_qq, y_qp, y_pq, _ = two_pole()
    y_pp = np.zeros_like(y_qq)
    i1, v1, i2, v2 = probe_runs(y_qq, y_qp, y_pq, y_pp)
    assert np.allclose(measure.tian_loop_gain(i1, v1, i2, v2), -(v1 - 1) / v1, rtol=1e-9)


def test_reversed_current_sign_is_caught():
    admittances = two_pole()
    i1, v1, i2, v2 = probe_runs(*admittances)
    with pytest.raises(MeasurementError):
        measure.phase_margin(FREQUENCY_SWEEP, -i1, v1, -i2, v2)


def test_positive_feedback_fails():
    y_qq, y_qp, y_pq, y_pp = two_pole(gm=-1e-3)
    with pytest.raises(MeasurementError, match="positive feedback"):
        measure.phase_margin(FREQUENCY_SWEEP, *probe_runs(y_qq, y_qp, y_pq, y_pp))


def runs_for(gain):
    """Probe quantities that give a chosen loop gain."""
    d = gain / (1 + gain)
    return np.zeros_like(d), d, np.zeros_like(d), np.ones_like(d)


def test_gain_below_one_fails():
    with pytest.raises(MeasurementError, match="not above 0 dB"):
        measure.phase_margin(FREQUENCY_SWEEP, *runs_for(0.5 / (1 + 1j * FREQUENCY_SWEEP / 1e6)))


def test_no_crossing_fails():
    with pytest.raises(MeasurementError, match="never crosses"):
        measure.phase_margin(FREQUENCY_SWEEP, *runs_for(1e9 / (1 + 1j * FREQUENCY_SWEEP / 1e3)))


def test_several_crossings_fail():
    s = 2j * np.pi * FREQUENCY_SWEEP
    resonance = 2 * np.pi * 50e6
    peak = (s ** 2 + s * resonance / 0.5 + resonance ** 2) / (s ** 2 + s * resonance / 20 + resonance ** 2)
    gain = 10 / (1 + FREQUENCY_SWEEP * 1j / 1e6) * peak
    with pytest.raises(MeasurementError, match="3 times"):
        measure.phase_margin(FREQUENCY_SWEEP, *runs_for(gain))


def test_garbled_probe_data_fails():
    i1, v1, i2, v2 = probe_runs(*two_pole())
    v2[10] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.phase_margin(FREQUENCY_SWEEP, i1, v1, i2, v2)
    with pytest.raises(MeasurementError, match="differ in length"):
        measure.phase_margin(FREQUENCY_SWEEP[:-1], i1, v1, i2, v2)
    with pytest.raises(MeasurementError, match="same data"):
        measure.phase_margin(FREQUENCY_SWEEP, i1, v1, i1, v1)


# droop

HELD_AT = 2e-6


def hold_record(slope=-0.3e-3 / 10e-6, end=15e-6, bumps=(), held_falls_at=None):
    time = np.arange(0, end, 10e-9)
    held = np.where(time >= HELD_AT, VDD, 0.0)
    if held_falls_at:
        held[time >= held_falls_at] = 0.0
    vout = 0.3 + np.where(time > HELD_AT, slope * (time - HELD_AT), 0.0)
    for at, size in bumps:
        vout[np.abs(time - at) < 5e-9] += size
    return time, vout, held


def test_droop_of_a_linear_decay():
    result = measure.droop(*hold_record(), VDD / 2)
    assert result.droop == pytest.approx(0.3e-3 * 9.9 / 10, rel=1e-6)
    assert result.hold_start == pytest.approx(HELD_AT - 5e-9, abs=1e-12)


def test_droop_upward_counts_the_same():
    result = measure.droop(*hold_record(slope=0.3e-3 / 10e-6), VDD / 2)
    assert result.droop == pytest.approx(0.3e-3 * 9.9 / 10, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.5e-3, -0.7e-3), (-0.7e-3, 0.5e-3)])
def test_droop_is_the_largest_excursion_in_either_order(first, second):
    record = hold_record(slope=0.0, bumps=((5e-6, first), (8e-6, second)))
    assert measure.droop(*record, VDD / 2).droop == pytest.approx(0.7e-3, rel=1e-9)


def test_droop_without_held_fails():
    time, vout, held = hold_record()
    with pytest.raises(MeasurementError, match="never rises"):
        measure.droop(time, vout, np.zeros_like(held), VDD / 2)


def test_droop_on_a_short_record_fails():
    with pytest.raises(MeasurementError, match="before the hold window ends"):
        measure.droop(*hold_record(end=11e-6), VDD / 2)


def test_droop_with_held_falling_fails():
    with pytest.raises(MeasurementError, match="held falls"):
        measure.droop(*hold_record(held_falls_at=7e-6), VDD / 2)


def test_droop_of_a_garbled_record_fails():
    time, vout, held = hold_record()
    vout[500] = np.inf
    with pytest.raises(MeasurementError, match="NaN or infinity"):
        measure.droop(time, vout, held, VDD / 2)


# drift

def test_drift_of_a_ramp_is_its_change():
    time = np.linspace(0, 1e-6, 1001)
    vout = -0.45 + 30e-6 * time / 1e-6
    assert measure.drift(time, vout, 0.2e-6, 0.8e-6) == pytest.approx(18e-6, rel=1e-6)


def test_drift_has_no_sign():
    time = np.linspace(0, 1e-6, 1001)
    falling = 0.45 - 30e-6 * time / 1e-6
    assert measure.drift(time, falling, 0.2e-6, 0.8e-6) == pytest.approx(18e-6, rel=1e-6)


def test_periodic_output_has_no_drift():
    time = np.linspace(0, 1e-6, 4001)
    vout = 0.3 + 0.1 * np.sin(2 * np.pi * time / PERIOD)
    assert measure.drift(time, vout, 0.1955e-6, 0.3955e-6) < 1e-9


def test_drift_read_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError, match="outside"):
        measure.drift(time, np.zeros_like(time), 0.5e-6, 1.2e-6)


def test_drift_reads_in_the_wrong_order_fail():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError, match="not after"):
        measure.drift(time, np.zeros_like(time), 0.8e-6, 0.2e-6)


def test_garbled_drift_record_fails():
    time = np.linspace(0, 1e-6, 1001)
    vout = np.zeros_like(time)
    vout[500] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.drift(time, vout, 0.2e-6, 0.8e-6)


# memory

STEP_EDGE = 12 * PERIOD + 50.5e-9
SETTLED_EDGE = 16 * PERIOD + 50.5e-9


def memory_record(share=4e-4, low=-0.45, high=0.45, tau=2e-9, samples=18):
    """Samples at low up to 11, then at high; each phase keeps share of the previous sample."""
    time = np.arange(0, samples * PERIOD, 0.25e-9)
    phi2 = clock(time, 50e-9)
    vout = np.full_like(time, low)
    previous = low
    for number in range(samples):
        rise = number * PERIOD + 50.5e-9
        target = low if number < 12 else high
        target = target + share * (previous - target)
        window = (time >= rise) & (time < rise + PERIOD)
        vout[window] = target + (previous - target) * np.exp(-(time[window] - rise) / tau)
        previous = target
    return time, vout, phi2


def test_memory_of_a_known_share():
    result = measure.memory(*memory_record(), STEP_EDGE, SETTLED_EDGE)
    assert result.error == pytest.approx(-4e-4 * 0.9, rel=1e-3)
    assert result.share == pytest.approx(4e-4, rel=1e-3)
    assert result.step == pytest.approx(0.9, rel=1e-3)


def test_memory_of_a_falling_step_keeps_its_sign():
    result = measure.memory(*memory_record(low=0.45, high=-0.45), STEP_EDGE, SETTLED_EDGE)
    assert result.error == pytest.approx(4e-4 * 0.9, rel=1e-3)
    assert result.share == pytest.approx(4e-4, rel=1e-3)


def test_memory_of_a_stage_that_overshoots_is_negative():
    result = measure.memory(*memory_record(share=-2e-4), STEP_EDGE, SETTLED_EDGE)
    assert result.share == pytest.approx(-2e-4, rel=1e-3)


def test_memory_without_memory_is_zero():
    assert abs(measure.memory(*memory_record(share=0.0), STEP_EDGE, SETTLED_EDGE).error) < 1e-9


def test_memory_with_swapped_edges_fails():
    with pytest.raises(MeasurementError, match="not after"):
        measure.memory(*memory_record(), SETTLED_EDGE, STEP_EDGE)


def test_memory_of_a_small_step_gives_its_step_for_the_row():
    result = measure.memory(*memory_record(low=0.0, high=0.4), STEP_EDGE, SETTLED_EDGE)
    assert result.step == pytest.approx(0.4, rel=1e-3)
    assert result.share == pytest.approx(4e-4, rel=1e-3)


def test_memory_of_a_stage_that_does_not_move_has_no_share():
    result = measure.memory(*memory_record(low=0.1, high=0.1), STEP_EDGE, SETTLED_EDGE)
    assert result.step == 0
    assert result.share is None


def test_memory_off_the_phase_edge_fails():
    with pytest.raises(MeasurementError, match="no phi2 rising edge"):
        measure.memory(*memory_record(), STEP_EDGE + 20e-9, SETTLED_EDGE)


def test_memory_of_a_short_record_fails():
    with pytest.raises(MeasurementError, match="no phi2 rising edge|outside"):
        measure.memory(*memory_record(samples=15), STEP_EDGE, SETTLED_EDGE)


def test_memory_of_a_garbled_record_fails():
    time, vout, phi2 = memory_record()
    vout[4000] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.memory(time, vout, phi2, STEP_EDGE, SETTLED_EDGE)


# sine fit

SDR_CYCLES = 31
SDR_SAMPLES = 64
SDR_FREQUENCY = SDR_CYCLES / (SDR_SAMPLES * PERIOD)
SDR_AMPLITUDE = 0.4 * 10 ** (-1 / 20)


def coherent_reads(samples=SDR_SAMPLES, frequency=SDR_FREQUENCY, phase=0.7, offset=5e-3, harmonics=()):
    read_times = 95.75e-9 + PERIOD * (16 + np.arange(samples))
    angle = 2 * np.pi * frequency * read_times + phase
    values = SDR_AMPLITUDE * np.cos(angle) + offset
    for order, size in harmonics:
        values += size * np.cos(order * angle + 0.3 * order)
    return read_times, values


def test_sine_fit_of_a_clean_sine_finds_its_amplitude_and_offset():
    read_times, values = coherent_reads()
    fit = measure.sine_fit(read_times, values, SDR_FREQUENCY)
    assert fit.amplitude == pytest.approx(SDR_AMPLITUDE, rel=1e-9)
    assert fit.offset == pytest.approx(5e-3, abs=1e-12)
    assert fit.cycles == SDR_CYCLES
    assert fit.sdr_db > 200


@pytest.mark.parametrize("order", [2, 3, 5])
def test_sdr_of_one_harmonic_is_its_ratio_to_the_fundamental(order):
    read_times, values = coherent_reads(harmonics=[(order, SDR_AMPLITUDE * 10 ** (-70 / 20))])
    fit = measure.sine_fit(read_times, values, SDR_FREQUENCY)
    assert fit.sdr_db == pytest.approx(70.0, abs=0.01)
    assert fit.amplitude == pytest.approx(SDR_AMPLITUDE, rel=1e-9)


def test_sdr_counts_the_power_of_every_harmonic():
    size = SDR_AMPLITUDE * 10 ** (-70 / 20)
    read_times, values = coherent_reads(harmonics=[(2, size), (3, size)])
    assert measure.sine_fit(read_times, values, SDR_FREQUENCY).sdr_db == pytest.approx(70.0 - 3.0103, abs=0.01)


def test_sdr_at_a_low_input_frequency():
    frequency = 3 / (SDR_SAMPLES * PERIOD)
    read_times, values = coherent_reads(frequency=frequency, harmonics=[(3, SDR_AMPLITUDE * 10 ** (-60 / 20))])
    fit = measure.sine_fit(read_times, values, frequency)
    assert fit.cycles == 3
    assert fit.sdr_db == pytest.approx(60.0, abs=0.01)


def test_sdr_of_a_longer_record():
    frequency = SDR_CYCLES / (128 * PERIOD)
    read_times, values = coherent_reads(samples=128, frequency=frequency,
                                        harmonics=[(3, SDR_AMPLITUDE * 10 ** (-70 / 20))])
    fit = measure.sine_fit(read_times, values, frequency)
    assert fit.samples == 128
    assert fit.sdr_db == pytest.approx(70.0, abs=0.01)


def test_sine_fit_with_too_few_samples_fails():
    read_times, values = coherent_reads(samples=32)
    with pytest.raises(MeasurementError, match="fewer than 64"):
        measure.sine_fit(read_times, values, SDR_CYCLES / (32 * PERIOD))


@pytest.mark.parametrize("cycles, message", [(30.5, "not a whole number"), (30, "share a factor"),
                                             (33, "below half")])
def test_non_coherent_record_fails(cycles, message):
    frequency = cycles / (SDR_SAMPLES * PERIOD)
    read_times, values = coherent_reads(frequency=frequency)
    with pytest.raises(MeasurementError, match=message):
        measure.sine_fit(read_times, values, frequency)


def test_uneven_reads_fail():
    read_times, values = coherent_reads()
    read_times[40] += 1e-9
    with pytest.raises(MeasurementError, match="evenly spaced"):
        measure.sine_fit(read_times, values, SDR_FREQUENCY)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_sine_fit_of_a_garbled_read_fails(bad):
    read_times, values = coherent_reads()
    values[20] = bad
    with pytest.raises(MeasurementError, match="NaN or infinity"):
        measure.sine_fit(read_times, values, SDR_FREQUENCY)


def test_sine_fit_with_fewer_values_than_reads_fails():
    read_times, values = coherent_reads()
    with pytest.raises(MeasurementError, match="read instants against"):
        measure.sine_fit(read_times, values[:-1], SDR_FREQUENCY)


@pytest.mark.parametrize("frequency", [0.0, -SDR_FREQUENCY, np.nan])
def test_sine_fit_without_a_frequency_fails(frequency):
    read_times, values = coherent_reads()
    with pytest.raises(MeasurementError):
        measure.sine_fit(read_times, values, frequency)


def test_flat_record_fails():
    read_times, _ = coherent_reads()
    with pytest.raises(MeasurementError, match="no sine"):
        measure.sine_fit(read_times, np.full(SDR_SAMPLES, 0.1), SDR_FREQUENCY)


# mode change

UP = 12 * PERIOD - 0.8e-9
DOWN = 32 * PERIOD - 0.8e-9
SLOW_OUT, FAST_OUT = 0.2, 0.19991
SLOW_CM, FAST_CM = 0.613, 0.6077


def mode_record(up_errors=(), down_errors=(), up_cm_errors=(), down_cm_errors=(), samples=47, up=UP, down=DOWN,
                sign=1.0):
    """Held outputs of a stage whose fast pin flips at up and back at down.

    Each sample holds its value from its phi2 rising edge to the next
    phi1 rising edge and sits at zero differential in phi1. The error lists
    are added to the samples that follow each change.
    """
    time = np.arange(0, samples * PERIOD, 0.25e-9)
    phi1, phi2 = clock(time, 0.0), clock(time, 50e-9)
    pin = VDD * np.clip((time - up) / 1e-9, 0, 1) * np.clip((down + 1e-9 - time) / 1e-9, 0, 1)
    vout_d, vout_c = np.zeros_like(time), np.full_like(time, 0.5)
    for number in range(samples):
        rise = number * PERIOD + 50.5e-9
        fast = up < rise < down
        differential, common = (FAST_OUT, FAST_CM) if fast else (SLOW_OUT, SLOW_CM)
        after_up, after_down = number - int(up // PERIOD) - 1, number - int(down // PERIOD) - 1
        if 0 <= after_down < len(down_errors):
            differential += down_errors[after_down]
        elif 0 <= after_up < len(up_errors) and fast:
            differential += up_errors[after_up]
        if 0 <= after_down < len(down_cm_errors):
            common += down_cm_errors[after_down]
        elif 0 <= after_up < len(up_cm_errors) and fast:
            common += up_cm_errors[after_up]
        window = (time >= rise) & (time < rise + 49e-9)
        vout_d[window], vout_c[window] = sign * differential, common
    return time, vout_d, vout_c, phi1, phi2, pin


def recover(record, which="up"):
    time, vout_d, vout_c, phi1, phi2, pin = record
    up, down = measure.mode_changes(time, pin)
    sample_times, read_times = measure.sample_instants(time, phi1, phi2, skip=0)
    reads_d, reads_c = (measure.interpolate(time, signal, read_times) for signal in (vout_d, vout_c))
    if which == "up":
        reference = measure.mode_reference(time, vout_d, vout_c, read_times, down)
        return measure.recovery(read_times, reads_d, reads_c, up, down, reference)
    reference = measure.mode_reference(time, vout_d, vout_c, read_times, up)
    return measure.recovery(read_times, reads_d, reads_c, down, time[-1], reference)


def read_after(change, count):
    """Read instant of the count-th sample after a change, less the change."""
    return (change // PERIOD + 1 + count) * PERIOD + 95.25e-9 - change


def test_mode_changes_are_found_at_the_pin_edges():
    time, *_, pin = mode_record()
    up, down = measure.mode_changes(time, pin)
    assert up == pytest.approx(UP + 0.5e-9, abs=1e-12)
    assert down == pytest.approx(DOWN + 0.5e-9, abs=1e-12)


def test_recovery_of_a_known_differential_tail():
    result = recover(mode_record(up_errors=[5e-4, 3e-4, 1.5e-4, 0.5e-4]))
    assert result.recovered
    assert result.differential_time == pytest.approx(read_after(UP + 0.5e-9, 3), abs=1e-12)
    assert result.recovery_time == result.differential_time


def test_recovery_band_is_a_share_of_the_settled_value():
    # 0.05% of 0.19991 V is 100 uV, so 150 uV is outside and 90 uV inside
    assert recover(mode_record(up_errors=[1.5e-4, 0.9e-4])).differential_time == pytest.approx(
        read_after(UP + 0.5e-9, 1), abs=1e-12)


def test_recovery_of_an_output_that_returns_at_once_is_the_first_read():
    result = recover(mode_record(), "down")
    assert result.recovery_time == pytest.approx(read_after(DOWN + 0.5e-9, 0), abs=1e-12)


@pytest.mark.parametrize("differential, common, slower, reads", [
    ([5e-4, 3e-4, 1.5e-4], [20e-3, 12e-3], "differential", 3),
    ([5e-4], [20e-3, 15e-3, 12e-3, 11e-3, 5e-3], "common", 4)])
def test_recovery_waits_for_the_slower_of_both_outputs(differential, common, slower, reads):
    result = recover(mode_record(down_errors=differential, down_cm_errors=common), "down")
    assert result.recovery_time == max(result.differential_time, result.common_time)
    assert result.recovery_time == getattr(result, f"{slower}_time")
    assert result.recovery_time == pytest.approx(read_after(DOWN + 0.5e-9, reads), abs=1e-12)


def test_recovery_outside_the_band_at_the_end_is_a_lower_bound():
    time, *rest = record = mode_record(down_cm_errors=[20e-3] * 20)
    result = recover(record, "down")
    assert not result.recovered
    assert result.recovery_time == pytest.approx(time[-1] - DOWN - 0.5e-9, abs=1e-12)


def test_recovery_to_the_other_sign_never_recovers():
    time, vout_d, *rest = mode_record()
    reversed_d = np.where(time > DOWN, -vout_d, vout_d)
    result = recover((time, reversed_d, *rest), "down")
    assert not result.recovered


def test_reference_drift_of_a_ramp_is_its_change_over_two_reads():
    time, vout_d, vout_c, phi1, phi2, pin = mode_record()
    ramp = vout_d + np.where(vout_d != 0, 1e-6 * time / PERIOD, 0)
    _, read_times = measure.sample_instants(time, phi1, phi2, skip=0)
    reference = measure.mode_reference(time, ramp, vout_c, read_times, DOWN)
    assert reference.drift == pytest.approx(2e-6, rel=1e-6)
    assert reference.common_drift == pytest.approx(0, abs=1e-12)
    assert reference.read_time == pytest.approx(31 * PERIOD + 95.25e-9, abs=1e-12)


def test_pin_that_starts_high_fails():
    time, *_, pin = mode_record()
    with pytest.raises(MeasurementError, match="starts high"):
        measure.mode_changes(time, VDD - pin)


def test_pin_that_never_returns_fails():
    time, *_, pin = mode_record(down=1.0)
    with pytest.raises(MeasurementError, match="falls 0 times"):
        measure.mode_changes(time, pin)


def test_pin_change_inside_the_amplification_phase_fails():
    time, _, _, phi1, phi2, pin = mode_record(up=UP - 30e-9)
    sample_times, read_times = measure.sample_instants(time, phi1, phi2, skip=0)
    up, _ = measure.mode_changes(time, pin)
    with pytest.raises(MeasurementError, match="not between samples"):
        measure.check_between_samples(sample_times, read_times, up)


def test_pin_change_in_the_gap_after_a_read_passes():
    time, _, _, phi1, phi2, pin = mode_record()
    sample_times, read_times = measure.sample_instants(time, phi1, phi2, skip=0)
    for change in measure.mode_changes(time, pin):
        measure.check_between_samples(sample_times, read_times, change)


def test_reference_with_too_few_reads_fails():
    time, vout_d, vout_c, phi1, phi2, _ = mode_record()
    _, read_times = measure.sample_instants(time, phi1, phi2, skip=0)
    with pytest.raises(MeasurementError, match="too few"):
        measure.mode_reference(time, vout_d, vout_c, read_times, 2 * PERIOD)


def test_recovery_of_garbled_reads_fails():
    reference = measure.ModeReference(FAST_OUT, FAST_CM, 0.0, 0.0, UP)
    times = UP + PERIOD * np.arange(1, 5)
    with pytest.raises(MeasurementError, match="NaN"):
        measure.recovery(times, [FAST_OUT, np.nan, FAST_OUT, FAST_OUT], [FAST_CM] * 4, UP, DOWN, reference)
    with pytest.raises(MeasurementError, match="read instants against"):
        measure.recovery(times, [FAST_OUT] * 3, [FAST_CM] * 4, UP, DOWN, reference)


def test_recovery_with_no_read_in_the_stretch_fails():
    reference = measure.ModeReference(FAST_OUT, FAST_CM, 0.0, 0.0, UP)
    with pytest.raises(MeasurementError, match="no read"):
        measure.recovery([UP - PERIOD], [FAST_OUT], [FAST_CM], UP, DOWN, reference)
