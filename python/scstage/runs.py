"""Transistor runs of the whole stage for the command benches.

signoff runs a command bench from the project root with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set. The runs here write their
decks, logs and records in SIGNOFF_DIR, one thread each.
"""

import os
import re
import resource
import subprocess
from pathlib import Path

from scstage import measure
from scstage.wrdata import DataError, column, read_wrdata

ROOT = Path(__file__).resolve().parent.parent.parent
STAGE_FILES = ("spice/sc_gain_stage.spice", "spice/wire_loads.spice", "spice/hold_ctrl.spice")
FIXTURE = "benches/stage_fixture.inc"
LOGIC = Path("build/hold_ctrl.vvp")
LOGIC_REFERENCE = "$ROOT/build/hold_ctrl.vvp"
SIMULATION_ERRORS = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"Timestep too small|timestep too small|no such command|Unable to open|"
    r"mismatched XSPICE/co-simulator|"
    r"^Undefined parameter|Too (few|many) parameters|is not a valid .* line", re.M)
PERIOD = 100e-9
PERIOD_FAST = 50e-9
# largest source resistance a leg at which 20 MS/s samples to 0.05% (sample20 row)
SOURCE_FAST_OHM = 450

# held output at the read instants of samples 9 and 11, at the same input
DRIFT_READS = {PERIOD: (0.9955e-6, 1.1955e-6), PERIOD_FAST: (0.498e-6, 0.598e-6)}


class BenchError(Exception):
    """The bench could not run, so it gives no figure."""


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def stage_head(title, header, netlist, fixture, root=ROOT, fast=False, source_ohm=None):
    """First lines of a whole-stage deck: the corner, the cells, the stage top and the fixture.

    In fast mode the stage runs at 20 MS/s with the fast pin high. source_ohm
    sets the source resistance a leg in place of the fixture's 1 kohm. Each
    .param follows the fixture's, because the later one holds.
    """
    return [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{root / name}"' for name in STAGE_FILES),
        f'.include "{fixture}"',
        f".param period={PERIOD_FAST if fast else PERIOD:g}",
        *([".param fast=1"] if fast else []),
        *([f".param rsource={source_ohm:g}"] if source_ohm is not None else []),
        ".options method=gear reltol=1e-4",
    ]


def periodic_drift(time, vout_d, source, period=PERIOD):
    """Change of the held output over two periods before the stimulus.

    The bench prints it as drift_uv, and a row of its own judges it, so a
    stage that is not yet periodic still gives every other figure.
    """
    try:
        return measure.drift(time, vout_d, *DRIFT_READS[period])
    except measure.MeasurementError as problem:
        raise BenchError(f"{source}: {problem}") from None


def fixture_text(root=ROOT):
    """The whole-stage fixture, with the logic named as the file in the run folder.

    ngspice lowercases the parameters of a .model line, so an absolute path to
    the compiled logic breaks in any folder with a capital letter in its name.
    """
    text = (root / FIXTURE).read_text()
    if text.count(LOGIC_REFERENCE) != 1:
        raise BenchError(f"{root / FIXTURE} names {LOGIC_REFERENCE} {text.count(LOGIC_REFERENCE)} times, not once")
    return text.replace(LOGIC_REFERENCE, LOGIC.name)


def spice_init(folder):
    """Start-up file for the runs in folder, always on one thread.

    signoff's own start-up file is copied because it loads the kit's compiled
    models. Run by hand, they are taken from $PDK_ROOT.
    """
    inherited = os.environ.get("SPICE_USERINIT_DIR")
    if inherited and (Path(inherited) / ".spiceinit").is_file():
        lines = (Path(inherited) / ".spiceinit").read_text().splitlines()
    else:
        models = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/osdi")
        found = sorted(models.glob("*.osdi"))
        if not found:
            raise BenchError(f"no compiled models in {models}, and signoff gave no start-up file")
        lines = [f"osdi '{path}'" for path in found]
    lines = [line for line in lines if not re.match(r"\s*set\s+num_threads\b", line)]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *lines]) + "\n")


def run_deck(folder, name, text):
    """Run one deck in batch; returns its log and CPU seconds, or raises BenchError."""
    deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    except OSError as problem:
        raise BenchError(f"ngspice on {deck_path} did not start: {problem}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log_text = log_path.read_text(errors="replace")
    found = SIMULATION_ERRORS.search(log_text)
    if done.returncode or found:
        cause = found.group(0).strip() if found else f"exit status {done.returncode}"
        raise BenchError(f"ngspice failed on {deck_path} ({cause}); see {log_path}")
    return log_text, seconds


def simulate(folder, name, text, stop):
    """Run one transient deck that writes name.dat; returns its record and CPU seconds."""
    data_path = folder / f"{name}.dat"
    data_path.unlink(missing_ok=True)
    _, seconds = run_deck(folder, name, text)
    try:
        record = read_wrdata(data_path)
        time = column(record, "time", data_path)
    except DataError as problem:
        raise BenchError(f"ngspice left no usable record: {problem}") from None
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{data_path} ends at {time[-1]:.6g} s, before the run's end at {stop:.6g} s")
    return record, seconds


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    path = Path(value).resolve()
    if not path.exists():
        raise BenchError(f"{name} names {path}, which does not exist")
    return path


def supply():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {text!r}, not a supply voltage") from None
    if not 0.5 < vdd < 2:
        raise BenchError(f"SIGNOFF_VDD {vdd} V is outside 0.5 to 2 V")
    return vdd


def prepare(folder, root=ROOT):
    """Start-up file, fixture and logic in the run folder; returns the fixture's path."""
    for name in (*STAGE_FILES, FIXTURE):
        if not (root / name).is_file():
            raise BenchError(f"{root / name} is missing")
    logic = root / LOGIC
    if not logic.is_file():
        raise BenchError(f"{logic} is missing, so the hold logic has not been built")
    spice_init(folder)
    link = folder / LOGIC.name
    link.unlink(missing_ok=True)
    link.symlink_to(logic)
    fixture = folder / Path(FIXTURE).name
    fixture.write_text(fixture_text(root))
    return fixture
