import math

import pytest

from scstage import span
from scstage.span import SpanError

CS = 1.8e-12
CF_MAIN = 1.7293e-12
CU = 4.211e-15


def stage(code):
    return 1 + CS / (CF_MAIN + code * CU)


def gains_of(gain=stage, codes=span.CODES):
    return {code: gain(code) for code in codes}


# known answers

def test_span_of_an_ideal_array():
    result = span.trim_span(gains_of())
    assert result.up_pct == pytest.approx((stage(0) / 2 - 1) * 100, rel=1e-12)
    assert result.down_pct == pytest.approx((1 - stage(31) / 2) * 100, rel=1e-12)
    assert result.up_pct == pytest.approx(2.04, abs=0.01)
    assert result.down_pct == pytest.approx(1.61, abs=0.01)
    assert result.middle_gain == pytest.approx(stage(16), rel=1e-12)


def test_step_from_code_0_to_1():
    result = span.trim_span(gains_of())
    assert result.max_step_pct == pytest.approx((stage(0) - stage(1)) / 2 * 100, rel=1e-12)
    assert result.max_step_pct == pytest.approx(0.127, abs=0.001)


def test_step_is_the_largest_of_the_array():
    steps = [stage(code) - stage(code + 1) for code in range(31)]
    assert max(steps) == steps[0]


def test_doubled_unit_doubles_the_span():
    doubled = span.trim_span(gains_of(lambda code: 1 + CS / (CF_MAIN + 2 * code * CU)))
    plain = span.trim_span(gains_of())
    assert doubled.max_step_pct == pytest.approx(2 * plain.max_step_pct, rel=0.02)
    assert doubled.up_pct == pytest.approx(plain.up_pct, rel=1e-12)
    assert doubled.down_pct == pytest.approx(4.78, abs=0.01)


def test_reversed_array_gives_negative_figures():
    result = span.trim_span(gains_of(lambda code: stage(31 - code)))
    assert result.up_pct < 0
    assert result.down_pct < 0
    assert result.max_step_pct < 0


def test_array_short_of_the_range_shows_it():
    result = span.trim_span(gains_of(lambda code: 2.01 - code * 0.0006))
    assert result.up_pct == pytest.approx(0.5, abs=1e-9)
    assert result.down_pct == pytest.approx(0.43, abs=1e-9)


# refused inputs

@pytest.mark.parametrize("missing", span.CODES)
def test_missing_code_fails(missing):
    gains = gains_of()
    del gains[missing]
    with pytest.raises(SpanError, match=f"no gain at code {missing}"):
        span.trim_span(gains)


@pytest.mark.parametrize("value", [math.nan, math.inf, "2.03", None, True, 0.0, -2.0])
def test_garbled_gain_fails(value):
    gains = gains_of()
    gains[31] = value
    with pytest.raises(SpanError):
        span.trim_span(gains)
