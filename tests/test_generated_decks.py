import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "smallsignal_decks.py"
DECKS = ["loop.sp", "cmloop.sp", "boostloop.sp", "noise.sp", "loop20.sp", "cmloop20.sp", "boostloop20.sp",
         "noise20.sp", "core_loop.sp"]

spec = importlib.util.spec_from_file_location("smallsignal_decks", SCRIPT)
decks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decks)


def test_committed_decks_equal_what_the_generator_writes(tmp_path):
    subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], check=True, cwd=tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(DECKS)
    for name in DECKS:
        assert (tmp_path / name).read_bytes() == (ROOT / "benches" / name).read_bytes(), name


def test_generator_refuses_a_missing_folder(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent")],
                            capture_output=True, text=True)
    assert result.returncode != 0


# netlist reading

def test_network_of_the_committed_netlists():
    network = decks.network()
    assert (network["sample"].w, network["sample"].l) == (34.588, 34.588)
    assert (network["feedback"].w, network["feedback"].l) == (33.901, 33.901)
    assert (network["unit"].w, network["unit"].l) == (1.623, 1.623)
    assert (network["selected"], network["idle"]) == (16, 15)
    assert network["selected_nets"] == ("u4p", "u4n")


def test_mim_capacitance_from_area_and_perimeter(tmp_path):
    path = tmp_path / "cap.spice"
    path.write_text(".subckt pair a b\nxc a b cap_cmim w=10u l=20u mm_ok=1\n.ends pair\n")
    mim = decks.Mim(path, decks.subcircuit(path, "pair")[0])
    assert eval(mim.expression()) == pytest.approx(1.5 * 200 + 0.04 * 60)


def test_lengths_in_metres_read_as_microns(tmp_path):
    path = tmp_path / "cap.spice"
    path.write_text(".subckt pair a b\nxc a b cap_cmim w=10e-6 l=2.5e-6\n.ends pair\n")
    mim = decks.Mim(path, decks.subcircuit(path, "pair")[0])
    assert (mim.w, mim.l) == pytest.approx((10, 2.5))


@pytest.mark.parametrize("line, message", [
    ("xc a b cap_cmim l=20u", "no w or l"),
    ("xc a b cap_cmim w=ten l=20u", "not a length"),
    ("xc a b cap_cmim w=-1u l=20u", "not positive"),
    ("xc a b rppd w=1u l=20u", "not a cap_cmim"),
])
def test_garbled_capacitor_fails(tmp_path, line, message):
    path = tmp_path / "cap.spice"
    path.write_text(f".subckt pair a b\n{line}\n.ends pair\n")
    with pytest.raises(decks.NetlistError, match=message):
        decks.Mim(path, decks.subcircuit(path, "pair")[0])


def copied_netlists(tmp_path, monkeypatch, edit):
    for name in ("sampler.spice", "trim_array.spice"):
        shutil.copy(ROOT / "spice" / name, tmp_path / name)
    path = tmp_path / "trim_array.spice"
    path.write_text(edit(path.read_text()))
    monkeypatch.setattr(decks, "SPICE", tmp_path)


def test_trim_bit_with_a_unit_missing_fails(tmp_path, monkeypatch):
    copied_netlists(tmp_path, monkeypatch, lambda text: text.replace("xu4_15 xp xn u4p u4n trim_unit\n", ""))
    with pytest.raises(decks.NetlistError, match="bit trim4 has 15 units"):
        decks.network()


def test_missing_subcircuit_fails(tmp_path, monkeypatch):
    copied_netlists(tmp_path, monkeypatch, lambda text: text.replace("trim_unit xp xn up un", "unit xp xn up un"))
    with pytest.raises(decks.NetlistError, match="no subcircuit trim_unit"):
        decks.network()


def test_resized_feedback_capacitor_reaches_the_noise_deck(tmp_path, monkeypatch):
    copied_netlists(tmp_path, monkeypatch, lambda text: text)
    sampler = tmp_path / "sampler.spice"
    sampler.write_text(sampler.read_text().replace("xcfp xp bfp cap_cmim w=33.901u l=33.901u",
                                                   "xcfp xp bfp cap_cmim w=33.5u l=33.901u"))
    assert decks.network()["feedback"].expression() == "1.5*33.5*33.901 + 0.04*2*(33.5 + 33.901)"
