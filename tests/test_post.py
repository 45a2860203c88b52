import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from scstage import measure
from scstage.wrdata import DataError
from test_measure import FREQUENCY_SWEEP, memory_record, probe_runs, two_pole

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


def boost_margins(monkeypatch, positive, negative):
    results = {"loop_p.dat": SimpleNamespace(pm_deg=positive, ugf_hz=180e6),
               "loop_n.dat": SimpleNamespace(pm_deg=negative, ugf_hz=190e6)}
    monkeypatch.setattr(post, "loop_result", lambda path: results[path.name])


@pytest.mark.parametrize("positive, negative, worst", [(48.0, 60.0, 48.0), (60.0, 48.0, 48.0)])
def test_boostloop_reports_the_smaller_margin_in_either_order(monkeypatch, tmp_path, positive, negative, worst):
    boost_margins(monkeypatch, positive, negative)
    lines = post.post_boostloop(tmp_path)
    assert lines[0] == f"pm_deg = {worst:g}"
    assert f"pm_p_deg = {positive:g}" in lines
    assert f"pm_n_deg = {negative:g}" in lines
    assert "ugf_n_mhz = 190" in lines


def write_loop_record(path, pole):
    runs = probe_runs(*two_pole(pole=pole))
    lines = ["frequency" + "".join(f" {name} {name}" for name in ("i1", "v1", "i2", "v2"))]
    for row, frequency in enumerate(FREQUENCY_SWEEP):
        fields = [f"{frequency:.10e}"]
        for run in runs:
            fields += [f"{run[row].real:.10e}", f"{run[row].imag:.10e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def test_boostloop_from_two_records_takes_the_slower_booster(tmp_path):
    write_loop_record(tmp_path / "loop_p.dat", 400e6)
    write_loop_record(tmp_path / "loop_n.dat", 100e6)
    slow = measure.phase_margin(FREQUENCY_SWEEP, *probe_runs(*two_pole(pole=100e6)))
    lines = post.post_boostloop(tmp_path)
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["pm_deg"]) == pytest.approx(slow.pm_deg, abs=1e-4)
    assert float(figures["pm_n_deg"]) == float(figures["pm_deg"])
    assert float(figures["pm_p_deg"]) > float(figures["pm_n_deg"]) + 5


def test_boostloop_with_one_record_missing_fails(tmp_path):
    write_loop_record(tmp_path / "loop_p.dat", 200e6)
    with pytest.raises(DataError, match="loop_n.dat"):
        post.post_boostloop(tmp_path)


def test_boostloop_with_a_garbled_record_fails(tmp_path):
    write_loop_record(tmp_path / "loop_p.dat", 200e6)
    write_loop_record(tmp_path / "loop_n.dat", 200e6)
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
