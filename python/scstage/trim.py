"""Production gain trim of the sample-and-gain stage."""

import math
from dataclasses import dataclass

import numpy as np

from scstage import measure

CODES = range(32)
SEARCH_CODES = (8, 24)
LEVELS = (0.18, -0.18)
MIN_SPAN = 0.05
TARGET_GAIN = 2.0
GAIN_RANGE = (1.9, 2.1)
GAIN_LIMIT = 1e-3
MIN_STEP = 5e-4
FULL_SCALE_LIMIT = 0.45
RAIL_MARGIN = 0.2
READ_WINDOW = 10e-6
READ_DELAY = 0.5e-6


class TrimError(Exception):
    """The trim cannot give a code that can be trusted, so none is written."""


class CheckMissed(TrimError):
    """The chosen code missed the target gain in the check reads."""

    def __init__(self, message, code, gain):
        super().__init__(message)
        self.code = code
        self.gain = gain


@dataclass(frozen=True)
class Step:
    code: int
    level: float


@dataclass(frozen=True)
class Reading:
    step: Step
    positive: float
    negative: float

    @property
    def output(self):
        return self.positive - self.negative


@dataclass(frozen=True)
class TrimResult:
    code: int
    gain: float
    gain_error_pct: float
    estimate: float
    search_gains: dict


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
        raise TrimError(f"code {code!r} is outside 0 to {CODES[-1]}")
    return int(code)


def code_bits(code):
    """Trim pin levels as 0 or 1, trim4 (the MSB) first."""
    code = check_code(code)
    return tuple((code >> bit) & 1 for bit in range(4, -1, -1))


def search_steps(levels=LEVELS, codes=SEARCH_CODES):
    return [Step(check_code(code), float(level)) for code in codes for level in levels]


def check_steps(code, levels=LEVELS):
    return [Step(check_code(code), float(level)) for level in levels]


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise TrimError(f"{what} is garbled: {value!r} is not a number")
    if not math.isfinite(value):
        raise TrimError(f"{what} is garbled: {value!r}")
    return float(value)


def check_reading(reading, vdd):
    """Refuse a reading that is garbled, near a rail or beyond full scale."""
    what = f"the reading at code {reading.step.code}, level {reading.step.level:+.4g} V"
    positive = _number(reading.positive, f"{what} (voutp)")
    negative = _number(reading.negative, f"{what} (voutn)")
    for name, value in (("voutp", positive), ("voutn", negative)):
        if not RAIL_MARGIN <= value <= vdd - RAIL_MARGIN:
            raise TrimError(f"{what} is saturated: {name} {value:.4g} V is within "
                            f"{RAIL_MARGIN:g} V of a rail (vdd {vdd:g} V)")
    if abs(positive - negative) > FULL_SCALE_LIMIT:
        raise TrimError(f"{what} is saturated: {positive - negative:+.4g} V differential is "
                        f"beyond {FULL_SCALE_LIMIT:g} V")


def check_held(read_times, rises, falls, window=READ_WINDOW):
    """Check that every read has its own rising edge of held.

    Each read must come within window after its rising edge with no falling
    edge in between, and held must fall and rise again between two reads.
    """
    read_times, rises, falls = (np.sort(np.asarray(x, dtype=float)) for x in (read_times, rises, falls))
    if rises.size != read_times.size:
        raise TrimError(f"held rose {rises.size} times for {read_times.size} reads")
    for number, (read, rise) in enumerate(zip(read_times, rises)):
        if not rise <= read <= rise + window:
            raise TrimError(f"read {number + 1} at {read:.6g} s is not within {window:.3g} s "
                            f"after held rose at {rise:.6g} s")
        if ((falls > rise) & (falls < read)).any():
            raise TrimError(f"held fell between its rise at {rise:.6g} s and read {number + 1}")
        if number and not ((falls > read_times[number - 1]) & (falls < rise)).any():
            raise TrimError(f"held did not fall between read {number} and read {number + 1}")


def read_record(time, positive, negative, held, threshold, steps, read_delay=READ_DELAY):
    """Readings of a simulated or logged hold sequence, one for each step.

    Step k is read read_delay after the k-th rising edge of held.
    """
    try:
        time, positive, negative, held = measure.check_record(time, positive, negative, held)
    except measure.MeasurementError as problem:
        raise TrimError(f"the record is garbled: {problem}") from None
    if held[0] >= threshold:
        raise TrimError("held is already high at the start of the record")
    rises = measure.crossings(time, held, threshold)
    falls = measure.crossings(time, held, threshold, rising=False)
    if rises.size != len(steps):
        raise TrimError(f"held rose {rises.size} times in the record for {len(steps)} levels")
    read_times = rises + read_delay
    if read_times[-1] > time[-1]:
        raise TrimError(f"the last read at {read_times[-1]:.6g} s is after the end of the record")
    check_held(read_times, rises, falls)
    positives = np.interp(read_times, time, positive)
    negatives = np.interp(read_times, time, negative)
    return [Reading(step, float(p), float(n)) for step, p, n in zip(steps, positives, negatives)]


def stage_gain(readings, vdd):
    """Gain from the two readings at one code."""
    if len(readings) != 2:
        raise TrimError(f"{len(readings)} readings at one code, the gain needs two")
    for reading in readings:
        check_reading(reading, vdd)
    first, second = readings
    if first.step.code != second.step.code:
        raise TrimError(f"readings at codes {first.step.code} and {second.step.code} cannot give one gain")
    span = first.step.level - second.step.level
    if abs(span) < MIN_SPAN:
        raise TrimError(f"levels {first.step.level:+.4g} V and {second.step.level:+.4g} V are too close")
    gain = (first.output - second.output) / span
    low, high = GAIN_RANGE
    if not low <= gain <= high:
        raise TrimError(f"gain {gain:.5g} at code {first.step.code} is outside {low:g} to {high:g}")
    return gain


def interpolate_code(gains, target=TARGET_GAIN):
    """Code at which the line through two (code, gain) points meets the target.

    The line is drawn through 1/(gain - 1), which is Cf/Cs and so exactly
    linear in the code for an ideal stage. The gain itself bends by about a
    tenth of a code between the search codes.
    """
    if len(gains) != 2:
        raise TrimError(f"gains at {len(gains)} codes, the interpolation needs two")
    (low_code, low_gain), (high_code, high_gain) = sorted(gains.items())
    if min(low_gain, high_gain) <= 1:
        raise TrimError(f"gains {low_gain:.5g} and {high_gain:.5g} cannot come from the stage")
    slope = (high_gain - low_gain) / (high_code - low_code)
    if slope > -MIN_STEP:
        raise TrimError(f"gain goes from {low_gain:.5g} at code {low_code} to {high_gain:.5g} at "
                        f"code {high_code}, so it does not fall by {MIN_STEP:g} or more a code")
    low_ratio, high_ratio = 1 / (low_gain - 1), 1 / (high_gain - 1)
    ratio_slope = (high_ratio - low_ratio) / (high_code - low_code)
    return low_code + (1 / (target - 1) - low_ratio) / ratio_slope


def choose_code(estimate):
    if not math.isfinite(estimate):
        raise TrimError(f"the code estimate {estimate!r} is not a number")
    code = math.floor(estimate + 0.5)
    if code not in CODES:
        raise TrimError(f"the target gain needs code {estimate:.2f}, outside 0 to {CODES[-1]}")
    return code


def search(readings, vdd):
    """Chosen code, code estimate and gains from the readings of search_steps."""
    by_code = {}
    for reading in readings:
        by_code.setdefault(check_code(reading.step.code), []).append(reading)
    gains = {code: stage_gain(group, vdd) for code, group in sorted(by_code.items())}
    estimate = interpolate_code(gains)
    return choose_code(estimate), estimate, gains


def check(code, readings, vdd, limit=GAIN_LIMIT):
    """Gain at the chosen code from two fresh readings, raising CheckMissed beyond limit."""
    code = check_code(code)
    for reading in readings:
        if reading.step.code != code:
            raise TrimError(f"a check reading is at code {reading.step.code}, not {code}")
    gain = stage_gain(readings, vdd)
    error = abs(gain / TARGET_GAIN - 1)
    if error > limit:
        raise CheckMissed(f"code {code} gives gain {gain:.5g}, {error * 100:.3g}% from "
                          f"{TARGET_GAIN:g}, beyond {limit * 100:g}%", code, gain)
    return gain


def trim(search_readings, check_readings_for, vdd):
    """The whole procedure. check_readings_for(code) takes the check reads at code."""
    code, estimate, gains = search(search_readings, vdd)
    gain = check(code, check_readings_for(code), vdd)
    return TrimResult(code, gain, abs(gain / TARGET_GAIN - 1) * 100, estimate, gains)
