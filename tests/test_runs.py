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


@pytest.mark.parametrize("moved", [5e-6, -30e-6, 3e-3])
def test_periodic_drift_returns_the_move_between_the_reads(moved):
    time, output = held_output(moved)
    assert runs.periodic_drift(time, output, "record") == pytest.approx(abs(moved))


def test_periodic_drift_refuses_a_record_that_ends_before_its_reads():
    time, output = held_output(5e-6)
    keep = time < 1.0e-6
    with pytest.raises(BenchError, match="record"):
        runs.periodic_drift(time[keep], output[keep], "record")
