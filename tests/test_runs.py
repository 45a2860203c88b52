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


def test_periodic_drift_at_20_msps_reads_samples_9_and_11():
    time = np.linspace(0, 0.7e-6, 7001)
    output = np.where(time < 0.55e-6, 0.4, 0.4 + 2e-5)
    assert runs.periodic_drift(time, output, "record", runs.PERIOD_FAST) == pytest.approx(2e-5)
    assert runs.periodic_drift(time, output, "record", runs.PERIOD_FAST) != runs.periodic_drift(
        time, np.full(time.size, 0.4), "record", runs.PERIOD_FAST)


def test_stage_head_in_fast_mode_sets_the_period_pin_and_source_after_the_fixture():
    head = runs.stage_head("title", "header", "netlist", "fixture", fast=True, source_ohm=450)
    fixture = head.index('.include "fixture"')
    assert head[fixture + 1:fixture + 4] == [".param period=5e-08", ".param fast=1", ".param rsource=450"]
    assert ".param period=1e-07" in runs.stage_head("title", "header", "netlist", "fixture")
    assert not any("fast" in line or "rsource" in line for line in runs.stage_head("t", "h", "n", "f"))
