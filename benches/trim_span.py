#!/usr/bin/env python3
"""Trim span command bench: the held gain at codes 0, 1, 16 and 31 on the transistors.

signoff runs it from the project root once for each corner, with
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set.
"""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from scstage import measure, span, trim  # noqa: E402
from scstage.runs import DRIFT_READS, PERIOD, BenchError, environment_path, prepare, simulate, supply  # noqa: E402
from scstage.wrdata import DataError, column  # noqa: E402

# the trim bench's hold schedule and deck, so both benches read the stage alike
_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim_bench)


def held_drift(record, source):
    """Change of the held output over two periods before the first hold request, in volts."""
    try:
        time = column(record, "time", source)
        output = column(record, "voutp", source) - column(record, "voutn", source)
        return measure.drift(time, output, *DRIFT_READS[PERIOD])
    except (DataError, measure.MeasurementError) as problem:
        raise BenchError(f"{source}: {problem}") from None


def gains_by_code(readings, vdd):
    groups = {}
    for reading in readings:
        groups.setdefault(reading.step.code, []).append(reading)
    return {code: trim.stage_gain(group, vdd) for code, group in sorted(groups.items())}


def run(simulator=simulate, root=ROOT):
    """One transient through the four codes. Returns the lines to print."""
    folder = environment_path("SIGNOFF_DIR")
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    vdd = supply()
    fixture = prepare(folder, root)

    schedule = trim_bench.Schedule(tuple(trim.search_steps(codes=span.CODES)))
    title = f"trim span at codes {', '.join(map(str, span.CODES))}"
    source = folder / "trim_span.dat"
    record, seconds = simulator(folder, "trim_span",
                                trim_bench.deck(title, schedule, source.name, header, netlist, fixture, root),
                                schedule.stop)
    moved = held_drift(record, source)
    gains = gains_by_code(trim_bench.readings(record, schedule, vdd, source), vdd)
    result = span.trim_span(gains)

    lines = [f"note: gain {gain:.6f} at code {code}" for code, gain in gains.items()]
    lines.append(f"note: {seconds:.1f} CPU s for {schedule.stop * 1e6:g} us of simulated time")
    lines += [f"drift_uv = {moved * 1e6:.6g}",
              f"gain_16 = {result.middle_gain:.6g}",
              f"up_pct = {result.up_pct:.6g}",
              f"down_pct = {result.down_pct:.6g}",
              f"max_step_pct = {result.max_step_pct:.6g}"]
    return lines


def main():
    try:
        lines = run()
    except (BenchError, trim.TrimError, span.SpanError) as problem:
        print(f"trim span bench failed: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
