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
