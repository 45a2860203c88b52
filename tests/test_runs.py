import numpy as np
import pytest

from scstage import runs
from scstage.runs import BenchError


def test_supply_reads_the_corner_voltage(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert runs.supply() == pytest.approx(1.08)


@pytest.mark.parametrize("text", ["", "1.2 V", "12"])
def test_supply_refuses_a_missing_garbled_or_unlikely_voltage(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(BenchError):
        runs.supply()


def test_pwl_lists_time_and_value_pairs():
    assert runs.pwl([(0.0, 0), (1e-9, "{vdd}")]) == "pwl(0 0 1e-09 {vdd})"


def held_output(moved):
    time = np.linspace(0, 1.3e-6, 1301)
    return time, np.where(time < 1.1e-6, 0.4, 0.4 + moved)


def test_periodic_drift_returns_the_move_between_the_reads():
    time, output = held_output(5e-6)
    assert runs.periodic_drift(time, output, "record", "the step") == pytest.approx(5e-6)


@pytest.mark.parametrize("moved", [30e-6, -30e-6])
def test_periodic_drift_refuses_a_stage_not_yet_periodic(moved):
    time, output = held_output(moved)
    with pytest.raises(BenchError, match="not periodic"):
        runs.periodic_drift(time, output, "record", "the step")
