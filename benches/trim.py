#!/usr/bin/env python3
"""Trim command bench: the production trim procedure on the transistors.

signoff runs it from the project root once for each corner and sample, with
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set.
"""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from scstage import measure, trim  # noqa: E402
from scstage.wrdata import DataError, column, read_wrdata  # noqa: E402

PERIOD = 100e-9
START = 1.2e-6
CYCLE = 1.0e-6
REQUEST_OFFSET = 25e-9
RELEASE = 750e-9
CHANGE = 850e-9
RESET_END = 0.2e-6
EDGE = 0.5e-9
LEVEL_EDGE = 1e-9
TIME_STEP = 1e-9
DRIFT_READS = (0.9955e-6, 1.1955e-6)
DRIFT_LIMIT = 20e-6

STAGE_FILES = ("spice/sc_gain_stage.spice", "spice/wire_loads.spice", "spice/hold_ctrl.spice")
FIXTURE = "benches/stage_fixture.inc"
LOGIC = Path("build/hold_ctrl.vvp")
LOGIC_REFERENCE = "$ROOT/build/hold_ctrl.vvp"
SIMULATION_ERRORS = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"Timestep too small|timestep too small|no such command|Unable to open|"
    r"mismatched XSPICE/co-simulator|"
    r"^Undefined parameter|Too (few|many) parameters|is not a valid .* line", re.M)


class BenchError(Exception):
    """The bench could not run, so it gives no figure."""


@dataclass(frozen=True)
class Schedule:
    """Times of one hold sequence, one cycle a step."""

    steps: tuple

    def request(self, number):
        return START + number * CYCLE + REQUEST_OFFSET

    def release(self, number):
        return self.request(number) + RELEASE

    def change(self, number):
        """When the level and code of step number are applied; step 0 has them from t = 0."""
        return self.request(number - 1) + CHANGE

    @property
    def stop(self):
        return START + len(self.steps) * CYCLE


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def step_wave(schedule, values, edge=LEVEL_EDGE):
    """A PWL that holds values[k] from the change of step k on."""
    points = [(0.0, values[0])]
    for number in range(1, len(values)):
        if values[number] != values[number - 1]:
            change = schedule.change(number)
            points += [(change, values[number - 1]), (change + edge, values[number])]
    points.append((schedule.stop, values[-1]))
    return pwl(points)


def fixture_text(root=ROOT):
    """The whole-stage fixture, with the logic named as the file in the run folder.

    ngspice lowercases the parameters of a .model line, so an absolute path to
    the compiled logic breaks in any folder with a capital letter in its name.
    """
    text = (root / FIXTURE).read_text()
    if text.count(LOGIC_REFERENCE) != 1:
        raise BenchError(f"{root / FIXTURE} names {LOGIC_REFERENCE} {text.count(LOGIC_REFERENCE)} times, not once")
    return text.replace(LOGIC_REFERENCE, LOGIC.name)


def deck(title, schedule, data_file, header, netlist, fixture, root=ROOT):
    """Text of one trim transient."""
    steps = schedule.steps
    bits = [trim.code_bits(step.code) for step in steps]

    hold_points = [(0.0, "0")]
    for number in range(len(steps)):
        request, release = schedule.request(number), schedule.release(number)
        hold_points += [(request, "0"), (request + EDGE, "{vdd}"), (release, "{vdd}"), (release + EDGE, "0")]
    reset_points = [(0.0, "0"), (RESET_END, "0"), (RESET_END + EDGE, "{vdd}"), (schedule.stop, "{vdd}")]

    lines = [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{root / name}"' for name in STAGE_FILES),
        f'.include "{fixture}"',
        f".param period={PERIOD:g}",
        ".options method=gear reltol=1e-4",
        "",
        "* differential input levels",
        f"vsig sd 0 {step_wave(schedule, [f'{step.level:.6g}' for step in steps])}",
        "",
        "* hold sequence",
        f"vhold hold_req 0 {pwl(hold_points)}",
        f"vrst rst_n 0 {pwl(reset_points)}",
        "",
        "* trim code, changed only while the stage runs",
    ]
    for position, name in enumerate(("trim4", "trim3", "trim2", "trim1", "trim0")):
        levels = ["{vdd}" if code[position] else "0" for code in bits]
        lines.append(f"v{name} {name} 0 {step_wave(schedule, levels)}")

    # With both bench phases high at time zero the floating nodes are tied, so the plain
    # operating point converges. The transient operating point that served before the
    # fixture did so failed at ss_cold on one mismatch sample of the check transient.
    lines += [
        "",
        ".save v(voutp) v(voutn) v(held)",
        ".control",
        f"tran {TIME_STEP:g} {schedule.stop:.6g}",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {data_file} v(voutp) v(voutn) v(held)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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


def simulate(folder, name, text, stop):
    """Run one deck in batch and return its record and CPU seconds, or raise BenchError."""
    deck_path, log_path, data_path = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.dat"
    deck_path.write_text(text)
    data_path.unlink(missing_ok=True)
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
    try:
        record = read_wrdata(data_path)
        time = column(record, "time", data_path)
    except DataError as problem:
        raise BenchError(f"ngspice left no usable record: {problem}") from None
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{data_path} ends at {time[-1]:.6g} s, before the run's end at {stop:.6g} s")
    return record, seconds


def readings(record, schedule, vdd, source):
    try:
        time = column(record, "time", source)
        signals = [column(record, name, source) for name in ("voutp", "voutn", "held")]
    except DataError as problem:
        raise BenchError(str(problem)) from None
    return trim.read_record(time, *signals, vdd / 2, list(schedule.steps))


def drift(record, source):
    """Change of the output over the two periods before the first hold request."""
    try:
        time = column(record, "time", source)
        output = column(record, "voutp", source) - column(record, "voutn", source)
        moved = measure.drift(time, output, *DRIFT_READS)
    except (DataError, measure.MeasurementError) as problem:
        raise BenchError(str(problem)) from None
    if moved > DRIFT_LIMIT:
        raise BenchError(f"{source}: the output moved {moved * 1e6:.3g} uV in two periods before the "
                         f"first hold request, so the stage is not periodic yet")
    return moved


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


def run(simulator=simulate, root=ROOT):
    """Both transients and the procedure. Returns the lines to print."""
    folder = environment_path("SIGNOFF_DIR")
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    vdd = supply()
    fixture = prepare(folder, root)

    first = Schedule(tuple(trim.search_steps()))
    title = f"trim search at codes {' and '.join(map(str, trim.SEARCH_CODES))}"
    record, first_seconds = simulator(folder, "trim_search",
                                      deck(title, first, "trim_search.dat", header, netlist, fixture, root),
                                      first.stop)
    moved = drift(record, folder / "trim_search.dat")
    code, estimate, gains = trim.search(readings(record, first, vdd, folder / "trim_search.dat"), vdd)
    notes = [f"note: gain {gain:.6f} at code {number}" for number, gain in gains.items()]
    notes.append(f"note: code estimate {estimate:.3f}, chosen {code}")

    second = Schedule(tuple(trim.check_steps(code)))
    record, second_seconds = simulator(folder, "trim_check",
                                       deck(f"trim check at code {code}", second, "trim_check.dat",
                                            header, netlist, fixture, root),
                                       second.stop)
    moved = max(moved, drift(record, folder / "trim_check.dat"))
    simulated = (first.stop + second.stop) * 1e6
    notes.append(f"note: {first_seconds + second_seconds:.1f} CPU s for {simulated:g} us of simulated time")
    notes.append(f"drift_uv = {moved * 1e6:.6g}")
    check_readings = readings(record, second, vdd, folder / "trim_check.dat")
    try:
        gain = trim.check(code, check_readings, vdd)
    except trim.CheckMissed as missed:
        error = abs(missed.gain / trim.TARGET_GAIN - 1) * 100
        return notes + [f"note: {missed}, so no code is written", f"gain_error_pct = {error:.6g}"]
    error = abs(gain / trim.TARGET_GAIN - 1) * 100
    return notes + [f"note: gain {gain:.6f} at code {code}", f"gain_error_pct = {error:.6g}", f"code = {code}"]


def main():
    try:
        lines = run()
    except (BenchError, trim.TrimError) as problem:
        print(f"trim bench failed: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
