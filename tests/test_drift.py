import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "smallsignal_decks.py"
spec = importlib.util.spec_from_file_location("smallsignal_decks", SCRIPT)
decks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decks)

NODES = ["xp", "xn", "xsamp.bsp", "xsamp.bsn", "xsamp.xsh.gate", "xsamp.xfp.gate", "xsamp.xfn.gate",
         "voutp", "voutn", "gate"]


def run_clocked(tmp_path, moving=None, slope_mv=0.0, missing=None):
    """The clocked-run block of the decks on fixed sources, one of them ramping at slope_mv per 5 periods."""
    lines = ["drift check"]
    for number, node in enumerate(NODES):
        if node == missing:
            continue
        if node == moving:
            end = 0.5 + 9 * slope_mv * 1e-3
            lines.append(f"v{number} {node} 0 pwl(0 0.5 4.5u {end:.9g})")
        else:
            lines.append(f"v{number} {node} 0 0.5")
        lines.append(f"r{number} {node} 0 1k")
    lines += [".control", decks.clocked_run({"tr1": "phi1", "tr2": "phi2"}, "gate", decks.SLOW, step="10n"), ".endc", ".end"]
    (tmp_path / "drift.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "drift.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.findall(r"^drift_mv = (\S+)$", result.stdout, re.MULTILINE)
    return result.returncode, [float(value) for value in found], result.stdout


def test_steady_ties_pass_with_their_drift(tmp_path):
    code, drift, _ = run_clocked(tmp_path, "xn", 0.4)
    assert code == 0
    assert drift == [pytest.approx(0.4, abs=0.01)]


# one output moves the output common mode by half as much
@pytest.mark.parametrize("node, moved", [("xp", 3.0), ("voutp", 1.5), ("gate", 3.0), ("xsamp.xfn.gate", 3.0)])
def test_moving_tie_prints_its_drift(tmp_path, node, moved):
    code, drift, output = run_clocked(tmp_path, node, 3.0)
    assert code == 0
    assert drift == [pytest.approx(moved, abs=0.05)]
    assert "Error" not in output


def test_unmeasured_tie_fails_without_a_figure(tmp_path):
    code, drift, output = run_clocked(tmp_path, missing="xsamp.bsn")
    assert code != 0
    assert drift == []
    assert "was not measured" in output


# 2 ns before the end of each phase, in the period that ends past 4.4 us
@pytest.mark.parametrize("mode, phi1, phi2", [(decks.SLOW, 4448, 4498), (decks.FAST, 4423, 4448)])
def test_read_instants_of_each_mode(mode, phi1, phi2):
    assert (mode.read_ns("phi1"), mode.read_ns("phi2")) == (phi1, phi2)
