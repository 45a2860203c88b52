"""Span and largest step of the gain trim, from held gains at a few codes."""

import math
from dataclasses import dataclass

import numpy as np

TARGET_GAIN = 2.0
TOP_CODE = 0
NEXT_CODE = 1
MIDDLE_CODE = 16
BOTTOM_CODE = 31
CODES = (TOP_CODE, NEXT_CODE, MIDDLE_CODE, BOTTOM_CODE)


class SpanError(Exception):
    """The gains cannot give a span, so no figure exists."""


@dataclass(frozen=True)
class Span:
    up_pct: float
    down_pct: float
    max_step_pct: float
    middle_gain: float


def _gain(gains, code):
    if code not in gains:
        raise SpanError(f"no gain at code {code}")
    value = gains[code]
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise SpanError(f"the gain at code {code} is garbled: {value!r}")
    if not math.isfinite(value) or value <= 1:
        raise SpanError(f"the gain at code {code} is {value!r}, which no stage of gain near 2 gives")
    return float(value)


def trim_span(gains, target=TARGET_GAIN):
    """Reach of codes 0 and 31 beyond the target and the step from code 0 to 1, in % of the target.

    The gain goes as 1/Cf and every code adds to Cf, so the steps shrink
    with the code and the step from code 0 to 1 is the largest one.
    """
    top, following, middle, bottom = (_gain(gains, code) for code in CODES)
    return Span(up_pct=(top / target - 1) * 100,
                down_pct=(1 - bottom / target) * 100,
                max_step_pct=(top - following) / target * 100,
                middle_gain=middle)
