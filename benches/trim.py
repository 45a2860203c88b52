#!/usr/bin/env python3
"""Trim command bench: the production trim procedure on the transistors.

signoff runs it from the project root once for each corner and sample, with
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from scstage import trim  # noqa: E402
from scstage.runs import (PERIOD, PERIOD_FAST, SOURCE_FAST_OHM, BenchError, environment_path,  # noqa: E402
                          periodic_drift, prepare, pwl, simulate, stage_head, supply)
from scstage.wrdata import DataError, column  # noqa: E402

START = 1.2e-6
# at 20 MS/s the drift is read at samples 9 and 11, before 0.6 us
START_FAST = 0.6e-6
CYCLE = 1.0e-6
REQUEST_OFFSET = 25e-9
RELEASE = 750e-9
CHANGE = 850e-9
RESET_END = 0.2e-6
EDGE = 0.5e-9
LEVEL_EDGE = 1e-9
TIME_STEP = 1e-9

@dataclass(frozen=True)
class Schedule:
    """Times of one hold sequence, one cycle a step."""

    steps: tuple
    start: float = START

    def request(self, number):
        return self.start + number * CYCLE + REQUEST_OFFSET

    def release(self, number):
        return self.request(number) + RELEASE

    def change(self, number):
        """When the level and code of step number are applied; step 0 has them from t = 0."""
        return self.request(number - 1) + CHANGE

    @property
    def stop(self):
        return self.start + len(self.steps) * CYCLE


def step_wave(schedule, values, edge=LEVEL_EDGE):
    """A PWL that holds values[k] from the change of step k on."""
    points = [(0.0, values[0])]
    for number in range(1, len(values)):
        if values[number] != values[number - 1]:
            change = schedule.change(number)
            points += [(change, values[number - 1]), (change + edge, values[number])]
    points.append((schedule.stop, values[-1]))
    return pwl(points)


def deck(title, schedule, data_file, header, netlist, fixture, root=ROOT, fast=False):
    """Text of one trim transient, at 20 MS/s in fast mode from the 20 MS/s source when fast is set."""
    steps = schedule.steps
    bits = [trim.code_bits(step.code) for step in steps]

    hold_points = [(0.0, "0")]
    for number in range(len(steps)):
        request, release = schedule.request(number), schedule.release(number)
        hold_points += [(request, "0"), (request + EDGE, "{vdd}"), (release, "{vdd}"), (release + EDGE, "0")]
    reset_points = [(0.0, "0"), (RESET_END, "0"), (RESET_END + EDGE, "{vdd}"), (schedule.stop, "{vdd}")]

    lines = [
        *stage_head(title, header, netlist, fixture, root, fast, SOURCE_FAST_OHM if fast else None),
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


def readings(record, schedule, vdd, source):
    try:
        time = column(record, "time", source)
        signals = [column(record, name, source) for name in ("voutp", "voutn", "held")]
    except DataError as problem:
        raise BenchError(str(problem)) from None
    return trim.read_record(time, *signals, vdd / 2, list(schedule.steps))


def drift(record, source, period=PERIOD):
    """Change of the output over the two periods before the first hold request."""
    try:
        time = column(record, "time", source)
        output = column(record, "voutp", source) - column(record, "voutn", source)
    except DataError as problem:
        raise BenchError(str(problem)) from None
    return periodic_drift(time, output, source, period)


def gain_error(code, check_readings, vdd):
    """Gain error in % at code from two check reads, its note, and whether the check missed."""
    try:
        gain = trim.check(code, check_readings, vdd)
    except trim.CheckMissed as missed:
        return abs(missed.gain / trim.TARGET_GAIN - 1) * 100, f"note: {missed}", True
    return abs(gain / trim.TARGET_GAIN - 1) * 100, f"note: gain {gain:.6f} at code {code}", False


def run(simulator=simulate, root=ROOT):
    """The procedure's two transients at 10 MS/s, then its code checked at 20 MS/s. Returns the lines to print."""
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
    check_readings = readings(record, second, vdd, folder / "trim_check.dat")

    # production trims once, at 10 MS/s, and the fast mode has less loop gain.
    # from 1 kohm at 20 MS/s the sampling error of the Cf plate alone puts the
    # gain 0.15% low at tt, so the check runs from the 20 MS/s source
    third = Schedule(second.steps, START_FAST)
    record, fast_seconds = simulator(folder, "trim_check20",
                                     deck(f"trim check at code {code}, fast mode at 20 MS/s", third,
                                          "trim_check20.dat", header, netlist, fixture, root, fast=True),
                                     third.stop)
    moved_fast = drift(record, folder / "trim_check20.dat", PERIOD_FAST)
    fast_readings = readings(record, third, vdd, folder / "trim_check20.dat")

    simulated = (first.stop + second.stop + third.stop) * 1e6
    notes.append(f"note: {first_seconds + second_seconds + fast_seconds:.1f} CPU s for {simulated:g} us of simulated time")
    lines = notes + [f"drift_uv = {moved * 1e6:.6g}", f"drift20_uv = {moved_fast * 1e6:.6g}"]

    error_fast, note, _ = gain_error(code, fast_readings, vdd)
    lines += [f"{note}, fast mode at 20 MS/s", f"gain_error_20_pct = {error_fast:.6g}"]
    error, note, missed = gain_error(code, check_readings, vdd)
    if missed:
        return lines + [f"{note}, so no code is written", f"gain_error_pct = {error:.6g}"]
    return lines + [note, f"gain_error_pct = {error:.6g}", f"code = {code}"]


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
