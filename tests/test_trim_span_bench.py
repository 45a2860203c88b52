import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from scstage import runs, span
from scstage.runs import BenchError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("trim_span_bench", ROOT / "benches" / "trim_span.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.2
GAINS = {0: 2.04, 1: 2.0374, 16: 2.0001, 31: 1.966}


def project_copy(tmp_path):
    root = tmp_path / "project"
    for name in (*runs.STAGE_FILES, runs.FIXTURE):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    (root / runs.LOGIC).parent.mkdir(parents=True, exist_ok=True)
    (root / runs.LOGIC).write_text("")
    return root


@pytest.fixture
def environment(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    models = tmp_path / "pdk" / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models.mkdir(parents=True)
    (models / "psp103.osdi").write_text("")
    return project_copy(tmp_path)


def held_stage(gains, creep=0.0, step=2e-9):
    """A simulator that holds gain times level from each change, with held high around each read."""
    def simulator(folder, name, text, stop):
        schedule = bench.trim_bench.Schedule(tuple(bench.trim.search_steps(codes=span.CODES)))
        time = np.arange(0, stop + step, step)
        output = np.zeros_like(time)
        held = np.zeros_like(time)
        for number, item in enumerate(schedule.steps):
            start = 0.0 if number == 0 else schedule.change(number)
            output[time >= start] = gains[item.code] * item.level
            request = schedule.request(number)
            held[(time >= request + 0.2e-6) & (time < schedule.release(number) + 0.05e-6)] = VDD
        output = output + creep * time
        record = {"time": time, "voutp": VDD / 2 + output / 2, "voutn": VDD / 2 - output / 2, "held": held}
        assert "trim span at codes 0, 1, 16, 31" in text
        return record, 1.0
    return simulator


def figures(lines):
    return {key: float(value) for key, value in
            (line.split(" = ") for line in lines if not line.startswith("note:"))}


def test_known_gains_give_their_span(environment):
    found = figures(bench.run(held_stage(GAINS), environment))
    assert found["up_pct"] == pytest.approx(2.0, abs=1e-6)
    assert found["down_pct"] == pytest.approx(1.7, abs=1e-6)
    assert found["max_step_pct"] == pytest.approx(0.13, abs=1e-6)
    assert found["gain_16"] == pytest.approx(2.0001, abs=1e-6)
    assert found["drift_uv"] == pytest.approx(0.0, abs=1e-6)


def test_drift_is_printed_not_refused(environment):
    creep = 100e-6 / 0.2e-6
    found = figures(bench.run(held_stage(GAINS, creep=creep), environment))
    assert found["drift_uv"] == pytest.approx(100, rel=1e-3)


def test_missing_output_column_fails(environment):
    def simulator(folder, name, text, stop):
        record, seconds = held_stage(GAINS)(folder, name, text, stop)
        del record["voutn"]
        return record, seconds
    with pytest.raises(BenchError, match="voutn"):
        bench.run(simulator, environment)
