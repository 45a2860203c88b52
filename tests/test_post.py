import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from scstage import measure
from scstage.wrdata import DataError
from test_measure import FREQUENCY_SWEEP, clock, memory_record, mode_record, probe_runs, two_pole

spec = importlib.util.spec_from_file_location("post", Path(__file__).resolve().parent.parent / "benches" / "post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def margins(monkeypatch, phi1, phi2):
    results = {"loop_phi1.dat": SimpleNamespace(pm_deg=phi1, ugf_hz=30e6),
               "loop.dat": SimpleNamespace(pm_deg=phi2, ugf_hz=40e6)}
    monkeypatch.setattr(post, "loop_result", lambda path: results[path.name])


@pytest.mark.parametrize("phi1, phi2, worst", [(50.0, 70.0, 50.0), (70.0, 50.0, 50.0)])
def test_cmloop_reports_the_smaller_margin_in_either_order(monkeypatch, tmp_path, phi1, phi2, worst):
    margins(monkeypatch, phi1, phi2)
    lines = post.post_cmloop(tmp_path)
    assert lines[0] == f"pm_deg = {worst:g}"
    assert f"pm_phi1_deg = {phi1:g}" in lines
    assert f"pm_phi2_deg = {phi2:g}" in lines


def test_cmloop_without_the_sampling_phase_record_fails(tmp_path):
    with pytest.raises(DataError):
        post.post_cmloop(tmp_path)


def boost_margins(monkeypatch, positive, negative, ugf_p=180e6, ugf_n=190e6):
    results = {"loop_p.dat": SimpleNamespace(pm_deg=positive, ugf_hz=ugf_p),
               "loop_n.dat": SimpleNamespace(pm_deg=negative, ugf_hz=ugf_n),
               "loop.dat": SimpleNamespace(pm_deg=80.0, ugf_hz=60e6)}
    monkeypatch.setattr(post, "loop_result", lambda path: results[path.name])


@pytest.mark.parametrize("positive, negative, worst", [(48.0, 60.0, 48.0), (60.0, 48.0, 48.0)])
def test_boostloop_reports_the_smaller_margin_in_either_order(monkeypatch, tmp_path, positive, negative, worst):
    boost_margins(monkeypatch, positive, negative)
    lines = post.post_boostloop(tmp_path)
    assert lines[0] == f"pm_deg = {worst:g}"
    assert f"pm_p_deg = {positive:g}" in lines
    assert f"pm_n_deg = {negative:g}" in lines
    assert "ugf_n_mhz = 190" in lines
    assert "main_ugf_mhz = 60" in lines


@pytest.mark.parametrize("ugf_p, ugf_n", [(180e6, 240e6), (240e6, 180e6)])
def test_boostloop_ratio_takes_the_slower_booster_in_either_order(monkeypatch, tmp_path, ugf_p, ugf_n):
    boost_margins(monkeypatch, 60.0, 60.0, ugf_p, ugf_n)
    assert "boost_ratio = 3" in post.post_boostloop(tmp_path)


def write_loop_record(path, pole):
    runs = probe_runs(*two_pole(pole=pole))
    lines = ["frequency" + "".join(f" {name} {name}" for name in ("i1", "v1", "i2", "v2"))]
    for row, frequency in enumerate(FREQUENCY_SWEEP):
        fields = [f"{frequency:.10e}"]
        for run in runs:
            fields += [f"{run[row].real:.10e}", f"{run[row].imag:.10e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def test_boostloop_from_three_records_takes_the_slower_booster(tmp_path):
    write_loop_record(tmp_path / "loop_p.dat", 400e6)
    write_loop_record(tmp_path / "loop_n.dat", 100e6)
    write_loop_record(tmp_path / "loop.dat", 30e6)
    slow = measure.phase_margin(FREQUENCY_SWEEP, *probe_runs(*two_pole(pole=100e6)))
    main = measure.phase_margin(FREQUENCY_SWEEP, *probe_runs(*two_pole(pole=30e6)))
    lines = post.post_boostloop(tmp_path)
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["pm_deg"]) == pytest.approx(slow.pm_deg, abs=1e-4)
    assert float(figures["pm_n_deg"]) == float(figures["pm_deg"])
    assert float(figures["pm_p_deg"]) > float(figures["pm_n_deg"]) + 5
    assert float(figures["boost_ratio"]) == pytest.approx(slow.ugf_hz / main.ugf_hz, rel=1e-5)
    assert float(figures["boost_ratio"]) > 1


@pytest.mark.parametrize("missing", ["loop_n.dat", "loop.dat"])
def test_boostloop_with_one_record_missing_fails(tmp_path, missing):
    for name, pole in (("loop_p.dat", 200e6), ("loop_n.dat", 200e6), ("loop.dat", 30e6)):
        if name != missing:
            write_loop_record(tmp_path / name, pole)
    with pytest.raises(DataError, match=missing):
        post.post_boostloop(tmp_path)


def test_boostloop_with_a_garbled_record_fails(tmp_path):
    write_loop_record(tmp_path / "loop_p.dat", 200e6)
    write_loop_record(tmp_path / "loop_n.dat", 200e6)
    write_loop_record(tmp_path / "loop.dat", 30e6)
    text = (tmp_path / "loop_n.dat").read_text().splitlines()
    text[40] = text[40].rsplit(" ", 1)[0] + " nan"
    (tmp_path / "loop_n.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(DataError):
        post.post_boostloop(tmp_path)


def write_settle_record(folder, tau):
    from test_measure import settle_record
    time, vout, phi2 = settle_record(tau=tau)
    rows = "\n".join(f"{t:.10e} {v:.10e} {p:.10e}" for t, v, p in zip(time, vout, phi2))
    (folder / "settle.dat").write_text("time vout_d phi2\n" + rows + "\n")
    (folder / "settle.final").write_text("final = 0.4\nt0 = 50e-9\n")


def test_settle_inside_the_phase_has_no_note(tmp_path):
    write_settle_record(tmp_path, 4e-9)
    lines = post.post_settle(tmp_path)
    assert float(lines[0].split(" = ")[1]) == pytest.approx(4 * np.log(0.801 / 2e-4), abs=0.01)
    assert not any(line.startswith("note:") for line in lines)


def test_settle_past_the_phase_is_a_lower_bound_said_so(tmp_path):
    write_settle_record(tmp_path, 8e-9)
    lines = post.post_settle(tmp_path)
    assert lines[0] == "settle_ns = 48"
    assert lines[-1].startswith("note: settle_ns is a lower bound")


def test_settle_held_reads_past_the_bench_phase(tmp_path):
    write_settle_record(tmp_path, 8e-9)
    lines = post.post_settle_held(tmp_path)
    assert float(lines[0].split(" = ")[1]) == pytest.approx(8 * np.log(0.801 / 2e-4), abs=0.02)
    assert not any(line.startswith("note:") for line in lines)


def test_settle_without_its_final_value_fails(tmp_path):
    write_settle_record(tmp_path, 4e-9)
    (tmp_path / "settle.final").write_text("t0 = 50e-9\n")
    with pytest.raises(DataError, match="no final"):
        post.post_settle(tmp_path)


def write_memory_record(path, **options):
    time, vout, phi2 = memory_record(**options)
    lines = ["time vout_d phi2"] + [f"{a:.10e} {b:.10e} {c:.10e}" for a, b, c in zip(time, vout, phi2)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("low, high", [(-0.45, 0.45), (0.45, -0.45)])
def test_memory_is_printed_in_mv_without_its_sign(tmp_path, low, high):
    write_memory_record(tmp_path / "memory.dat", share=2e-4, low=low, high=high)
    lines = post.post_memory(tmp_path)
    assert lines[0].startswith("memory_mv = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(0.18, rel=1e-3)
    assert lines[1] == "step_v = 0.9"
    assert float(lines[2].split("=")[1]) == pytest.approx(200, rel=1e-3)


def test_memory_without_its_record_fails(tmp_path):
    with pytest.raises(DataError):
        post.post_memory(tmp_path)


def test_memory_with_a_garbled_record_fails(tmp_path):
    write_memory_record(tmp_path / "memory.dat")
    text = (tmp_path / "memory.dat").read_text().splitlines()
    text[5000] = text[5000].split(" ", 1)[0] + " x 0.0"
    (tmp_path / "memory.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(DataError):
        post.post_memory(tmp_path)


# sdr

SDR_PERIOD = 100e-9
SDR_AMPLITUDE = 0.1783


def write_sdr_record(folder, cycles=31, periods=82, cubic=0.0, frequency=None, setup=None):
    """A stage that holds twice its sampled input plus a cubic term from each phi2 edge."""
    frequency = cycles / (64 * SDR_PERIOD) if frequency is None else frequency
    time = np.arange(0, periods * SDR_PERIOD, 0.25e-9)
    vin = SDR_AMPLITUDE * np.sin(2 * np.pi * frequency * time)
    phi1, phi2 = clock(time, 0.0), clock(time, 50e-9)
    falls = 48.25e-9 + SDR_PERIOD * np.arange(periods)
    ideal = 2 * SDR_AMPLITUDE * np.sin(2 * np.pi * frequency * falls)
    held = ideal + cubic * ideal ** 3
    vout = np.zeros_like(time)
    for fall, value in zip(falls, held):
        vout[time >= fall + 2e-9] = value
    rows = ["time vin_d vout_d phi1 phi2"]
    rows += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, vin, vout, phi1, phi2)]
    (folder / "sdr.dat").write_text("\n".join(rows) + "\n")
    if setup is None:
        setup = f"cycles = {cycles}\nsamples = 64\nskip = 16\nfrequency = {frequency:.9g}\n"
    (folder / "sdr.setup").write_text(setup)


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("cycles, cubic, fin_mhz", [(31, 0.01, 4.84375), (3, 0.03, 0.46875)])
def test_sdr_of_a_cubic_stage(tmp_path, cycles, cubic, fin_mhz):
    write_sdr_record(tmp_path, cycles=cycles, cubic=cubic)
    amplitude = 2 * SDR_AMPLITUDE
    third = cubic * amplitude ** 3 / 4
    found = figures(post.post_sdr(tmp_path))
    assert found["sdr_db"] == pytest.approx(20 * np.log10((amplitude + 3 * third) / third), abs=0.01)
    assert found["fin_mhz"] == pytest.approx(fin_mhz, abs=1e-6)
    assert found["amplitude_v"] == pytest.approx(amplitude + 3 * third, rel=1e-6)


def test_sdr_without_its_setup_fails(tmp_path):
    write_sdr_record(tmp_path)
    (tmp_path / "sdr.setup").unlink()
    with pytest.raises(DataError, match="no such file"):
        post.post_sdr(tmp_path)


@pytest.mark.parametrize("setup, message", [
    ("cycles = 31\nsamples = 64\nskip = 16\n", "no frequency"),
    ("cycles = 31\nsamples = 64\nskip = 16\nfrequency = fast\n", "not a number"),
    ("cycles = 31.5\nsamples = 64\nskip = 16\nfrequency = 4.84375e6\n", "not a positive whole number"),
    ("cycles = 31\nsamples = 64\nskip = 16\nfrequency = 4.84375e6\ncycles = 3\n", "given twice"),
    ("cycles = 31\nsamples = 64\nskip = 16\nfrequency = 4.84375e6\nphase = 0\n", "not a line"),
])
def test_sdr_with_a_garbled_setup_fails(tmp_path, setup, message):
    write_sdr_record(tmp_path, setup=setup)
    with pytest.raises(DataError, match=message):
        post.post_sdr(tmp_path)


def test_sdr_of_a_short_record_fails(tmp_path):
    write_sdr_record(tmp_path, periods=60)
    with pytest.raises(measure.MeasurementError, match="fewer than 64"):
        post.post_sdr(tmp_path)


def test_sdr_with_a_source_other_than_the_setup_fails(tmp_path):
    write_sdr_record(tmp_path, cycles=29, setup="cycles = 31\nsamples = 64\nskip = 16\nfrequency = 4.84375e6\n")
    with pytest.raises(measure.MeasurementError):
        post.post_sdr(tmp_path)


def test_sdr_of_a_non_coherent_setup_fails(tmp_path):
    write_sdr_record(tmp_path, setup="cycles = 30\nsamples = 64\nskip = 16\nfrequency = 4.6875e6\n")
    with pytest.raises(measure.MeasurementError, match="share a factor"):
        post.post_sdr(tmp_path)


def test_sdr_of_a_garbled_record_fails(tmp_path):
    write_sdr_record(tmp_path)
    lines = (tmp_path / "sdr.dat").read_text().splitlines()
    lines[5000] = lines[5000].replace(lines[5000].split()[2], "nan", 1)
    (tmp_path / "sdr.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        post.post_sdr(tmp_path)


def test_sdr_with_a_setup_that_names_other_cycles_fails(tmp_path):
    write_sdr_record(tmp_path, setup="cycles = 29\nsamples = 64\nskip = 16\nfrequency = 4.84375e6\n")
    with pytest.raises(measure.MeasurementError, match="not the clean sine of 29 cycles"):
        post.post_sdr(tmp_path)


# mode change

def write_mode_record(path, **options):
    columns = mode_record(**options)
    lines = ["time vout_d vout_c phi1 phi2 pin"] + [" ".join(f"{value:.10e}" for value in row)
                                                    for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_mode_change_prints_both_recoveries_and_drifts(tmp_path):
    write_mode_record(tmp_path / "mode_change.dat", up_errors=[5e-4, 3e-4, 1.5e-4], down_cm_errors=[20e-3])
    lines = post.post_mode_change(tmp_path)
    found = figures(lines)
    assert found["recover_up_us"] == pytest.approx(0.39555, abs=1e-6)
    assert found["recover_down_us"] == pytest.approx(0.19555, abs=1e-6)
    assert found["drift_slow_uv"] == found["drift_fast_uv"] == 0
    assert found["recovered_down"] == 1
    assert not any(line.startswith("note:") for line in lines)


def test_mode_change_outside_the_band_at_the_end_is_a_lower_bound_said_so(tmp_path):
    write_mode_record(tmp_path / "mode_change.dat", down_cm_errors=[20e-3] * 20)
    lines = post.post_mode_change(tmp_path)
    found = figures(lines)
    assert found["recover_down_us"] == pytest.approx(1.50005, abs=1e-6)
    assert found["recovered_down"] == 0
    assert any(line.startswith("note: recover_down_us is a lower bound") for line in lines)


def test_mode_change_without_its_pin_fails(tmp_path):
    write_mode_record(tmp_path / "mode_change.dat")
    text = (tmp_path / "mode_change.dat").read_text().replace(" pin", " fast", 1)
    (tmp_path / "mode_change.dat").write_text(text)
    with pytest.raises(DataError):
        post.post_mode_change(tmp_path)


def test_mode_change_without_its_record_fails(tmp_path):
    with pytest.raises(DataError):
        post.post_mode_change(tmp_path)

