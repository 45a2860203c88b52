import importlib.util
from pathlib import Path

import numpy as np
import pytest

from scstage.runs import BenchError

spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


def test_capacitor_size_of_one_instance(tmp_path):
    netlist = tmp_path / "net.spice"
    netlist.write_text("xcsp xp bsp cap_cmim w=28.23u l=27.5u mm_ok=1\nxcsn xn bsn cap_cmim w=1u l=1u\n")
    assert model_bench.capacitor_size(netlist, "xcsp") == ("28.23u", "27.5u")


@pytest.mark.parametrize("text", ["", "xcsp xp bsp cap_cmim w=1u l=1u\nxcsp xp bsp cap_cmim w=2u l=2u\n",
                                  "xcsp xp bsp cap_cmim l=1u\n"])
def test_capacitor_size_refuses_a_missing_repeated_or_incomplete_instance(tmp_path, text):
    netlist = tmp_path / "net.spice"
    netlist.write_text(text)
    with pytest.raises(BenchError):
        model_bench.capacitor_size(netlist, "xcsp")


def test_printed_reads_the_one_line():
    assert model_bench.printed("x\nvn_in_uvrms = 107.35\ny\n", "vn_in_uvrms", "log") == pytest.approx(107.35)


@pytest.mark.parametrize("log", ["nothing\n", "a = 1\na = 2\n", "a = fast\n", "a = nan\n"])
def test_printed_refuses_a_missing_repeated_or_garbled_line(log):
    with pytest.raises(BenchError):
        model_bench.printed(log, "a", "log")


def test_level_wave_changes_in_the_phase_before_the_sample():
    wave = model_bench.level_wave((0.0, 0.0, 0.5))
    assert wave == "pwl(0 0.0 1.75e-07 0.0 1.76e-07 0.5 3e-07 0.5)"


def test_level_wave_at_20_msps_changes_in_the_phase_before_the_sample():
    wave = model_bench.level_wave((0.0, 0.0, 0.5), model_bench.Rate(True))
    assert wave == "pwl(0 0.0 8.75e-08 0.0 8.85e-08 0.5 1.5e-07 0.5)"


@pytest.mark.parametrize("arguments", [["slow"], ["fast", "fast"]])
def test_main_refuses_other_arguments(arguments):
    assert model_bench.main(arguments) == 2


@pytest.mark.parametrize("fast", [0, 1])
def test_model_reads_the_same_however_the_pin_is_driven(tmp_path, fast):
    parameters = {"FAST": fast}
    tied = model_bench.model_run(tmp_path, dict(parameters, PIN=0), "step")
    delay = model_bench.Rate(bool(fast)).timing.read_delay
    read = model_bench.read_at(tied, delay)
    assert abs(read) > 0.4
    for name, form, _ in model_bench.PIN_FORMS:
        driven = model_bench.model_run(tmp_path, dict(parameters, PIN=form), "step", tag=f"step_{name}")
        assert (tmp_path / f"model_step_{name}.txt").is_file()
        assert model_bench.read_at(driven, delay) == pytest.approx(read, abs=1e-9)
    # the tied run's record stays for the datasheet's plot
    assert np.loadtxt(tmp_path / "model_step.txt", ndmin=2) == pytest.approx(tied)
