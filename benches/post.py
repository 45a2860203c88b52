#!/usr/bin/env python3
"""Figures from the wrdata file that a deck leaves in $SIGNOFF_DIR.

Usage: python3 benches/post.py sine|sine20|settle|settle_held|loop|cmloop|boostloop|hold|memory|sdr|mode_change
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from scstage import measure  # noqa: E402
from scstage.runs import BenchError, supply  # noqa: E402
from scstage.wrdata import DataError, column, read_wrdata  # noqa: E402

MIN_SINE_SAMPLES = 16
PERIOD = 100e-9
PHASE_DELAY = 50.5e-9
MEMORY_STEP_SAMPLE = 12
MEMORY_SETTLED_SAMPLE = 16
MIN_SOURCE_SDR_DB = 90


def post_sine(folder, read_delay=measure.READ_DELAY):
    path = folder / "sine.dat"
    data = read_wrdata(path)
    time = column(data, "time", path)
    phi1, phi2 = column(data, "phi1", path), column(data, "phi2", path)
    sample_times, read_times = measure.sample_instants(time, phi1, phi2, read_delay=read_delay)
    if sample_times.size < MIN_SINE_SAMPLES:
        raise measure.MeasurementError(
            f"{path}: {sample_times.size} samples after start-up, fewer than {MIN_SINE_SAMPLES}"
        )
    result = measure.sine_error(time, column(data, "vin_d", path), column(data, "vout_d", path),
                                sample_times, read_times)
    lines = [f"error_pct = {result.error_pct:.6g}", f"delay_ns = {result.delay * 1e9:.6g}"]
    if result.note:
        lines.append(f"note: {result.note}")
    return lines


def post_sine20(folder):
    return post_sine(folder, measure.READ_DELAY_20)


def read_values(path, names):
    """The numbers that a deck writes beside its record, one 'name = number' line each."""
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    found = {}
    pattern = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = pattern.fullmatch(line)
        if not match or match.group(1) not in names:
            raise DataError(f"{path}:{number}: not a line for one of {', '.join(names)}: {line.strip()!r}")
        name, text = match.groups()
        if name in found:
            raise DataError(f"{path}:{number}: {name} given twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise DataError(f"{path}:{number}: {name} is not a number: {text!r}") from None
    for name in names:
        if name not in found:
            raise DataError(f"{path}: no {name} line")
    return found


def read_final(path):
    """The final value and t0 that the settle deck writes beside its record."""
    found = read_values(path, ("final", "t0"))
    return found["final"], found["t0"]


def whole_number(value, name, path):
    if not (value == int(value) and value > 0):
        raise DataError(f"{path}: {name} is {value:g}, not a positive whole number")
    return int(value)


def post_sdr(folder):
    setup_path, path = folder / "sdr.setup", folder / "sdr.dat"
    setup = read_values(setup_path, ("cycles", "samples", "skip", "frequency"))
    cycles, samples, skip = (whole_number(setup[name], name, setup_path) for name in ("cycles", "samples", "skip"))
    frequency = setup["frequency"]

    data = read_wrdata(path)
    time = column(data, "time", path)
    sample_times, read_times = measure.sample_instants(time, column(data, "phi1", path),
                                                       column(data, "phi2", path), skip=skip)
    if sample_times.size < samples:
        raise measure.MeasurementError(f"{path}: {sample_times.size} samples after the first {skip}, "
                                       f"fewer than {samples}")
    sample_times, read_times = sample_times[:samples], read_times[:samples]

    # the source must be the sine that the setup names
    source = measure.sine_fit(sample_times, measure.interpolate(time, column(data, "vin_d", path), sample_times),
                              frequency, min_samples=samples)
    if source.cycles != cycles or source.sdr_db < MIN_SOURCE_SDR_DB:
        raise measure.MeasurementError(
            f"{path}: the source gives {source.cycles} cycles at {source.sdr_db:.4g} dB, "
            f"not the clean sine of {cycles} cycles that {setup_path.name} names")

    output = measure.sine_fit(read_times, measure.interpolate(time, column(data, "vout_d", path), read_times),
                              frequency, min_samples=samples)
    return [f"sdr_db = {output.sdr_db:.6g}", f"fin_mhz = {frequency / 1e6:.6g}",
            f"amplitude_v = {output.amplitude:.6g}", f"residual_uv = {output.residual_rms * 1e6:.6g}"]


def post_settle(folder, held=False):
    """settle_ns and the step it settles; a lower bound, said so, where the output never enters the band."""
    path = folder / "settle.dat"
    final, t0 = read_final(folder / "settle.final")
    data = read_wrdata(path)
    result = measure.settling_time(column(data, "time", path), column(data, "vout_d", path),
                                   column(data, "phi2", path), t0, final, held=held)
    lines = [f"settle_ns = {result.settle_time * 1e9:.6g}", f"step_v = {result.step:.6g}"]
    if not result.settled:
        lines.append(f"note: settle_ns is a lower bound, the output is still {result.end_error * 1e3:.4g} mV "
                     f"from its final value at the end of the phase, outside the {result.band * 1e3:.4g} mV band")
    return lines


def post_settle_held(folder):
    """The same, read in the stage's own phase held past the end of the bench phase."""
    return post_settle(folder, held=True)


def loop_result(path):
    data = read_wrdata(path)
    runs = [column(data, name, path) for name in ("i1", "v1", "i2", "v2")]
    for name, values in zip(("i1", "v1", "i2", "v2"), runs):
        if values.dtype.kind != "c":
            raise DataError(f"{path}: {name} is real, the ac runs must write it complex")
    return measure.phase_margin(column(data, "frequency", path), *runs)


def post_loop(folder):
    result = loop_result(folder / "loop.dat")
    return [f"pm_deg = {result.pm_deg:.6g}", f"ugf_mhz = {result.ugf_hz / 1e6:.6g}"]


def worst_loop(folder, records):
    """pm_deg as the smallest margin of several records, then each record's own figures."""
    return margin_lines({label: loop_result(folder / name) for label, name in records.items()})


def margin_lines(results):
    worst = min(results.values(), key=lambda result: result.pm_deg)
    lines = [f"pm_deg = {worst.pm_deg:.6g}"]
    for label, result in results.items():
        lines += [f"pm_{label}_deg = {result.pm_deg:.6g}", f"ugf_{label}_mhz = {result.ugf_hz / 1e6:.6g}"]
    return lines


def post_cmloop(folder):
    """The smaller margin of the sampling-phase and amplification-phase records."""
    return worst_loop(folder, {"phi1": "loop_phi1.dat", "phi2": "loop.dat"})


def post_boostloop(folder):
    """The smaller margin of the two gain-boost loops, and the slower booster's crossover over the main loop's."""
    boosters = {label: loop_result(folder / name) for label, name in {"p": "loop_p.dat", "n": "loop_n.dat"}.items()}
    main = loop_result(folder / "loop.dat")
    slower = min(result.ugf_hz for result in boosters.values())
    return margin_lines(boosters) + [f"main_ugf_mhz = {main.ugf_hz / 1e6:.6g}",
                                     f"boost_ratio = {slower / main.ugf_hz:.6g}"]


def post_hold(folder):
    path = folder / "hold.dat"
    data = read_wrdata(path)
    result = measure.droop(column(data, "time", path), column(data, "vout_d", path),
                           column(data, "held", path), supply() / 2)
    return [f"droop_mv = {result.droop * 1e3:.6g}"]


def post_memory(folder):
    path = folder / "memory.dat"
    data = read_wrdata(path)
    result = measure.memory(column(data, "time", path), column(data, "vout_d", path), column(data, "phi2", path),
                            MEMORY_STEP_SAMPLE * PERIOD + PHASE_DELAY, MEMORY_SETTLED_SAMPLE * PERIOD + PHASE_DELAY)
    lines = [f"memory_mv = {abs(result.error) * 1e3:.6g}", f"step_v = {abs(result.step):.6g}"]
    if result.share is None:
        return lines + ["note: the output does not move between the samples, so memory_ppm has no value"]
    return lines + [f"memory_ppm = {result.share * 1e6:.6g}"]


def post_mode_change(folder):
    """Recovery after the fast pin flips up and back, against each mode's settled reads in the same run."""
    path = folder / "mode_change.dat"
    data = read_wrdata(path)
    time, vout_d, vout_c = (column(data, name, path) for name in ("time", "vout_d", "vout_c"))
    up, down = measure.mode_changes(time, column(data, "pin", path))
    sample_times, read_times = measure.sample_instants(time, column(data, "phi1", path),
                                                       column(data, "phi2", path), skip=0)
    for change in (up, down):
        measure.check_between_samples(sample_times, read_times, change)
    slow = measure.mode_reference(time, vout_d, vout_c, read_times, up)
    fast = measure.mode_reference(time, vout_d, vout_c, read_times, down)
    reads_d, reads_c = (measure.interpolate(time, signal, read_times) for signal in (vout_d, vout_c))
    rise = measure.recovery(read_times, reads_d, reads_c, up, down, fast)
    fall = measure.recovery(read_times, reads_d, reads_c, down, float(time[-1]), slow)

    lines = [f"recover_up_us = {rise.recovery_time * 1e6:.6g}", f"recover_down_us = {fall.recovery_time * 1e6:.6g}",
             f"drift_slow_uv = {slow.drift * 1e6:.6g}", f"drift_fast_uv = {fast.drift * 1e6:.6g}",
             f"drift_slow_cm_mv = {slow.common_drift * 1e3:.6g}", f"drift_fast_cm_mv = {fast.common_drift * 1e3:.6g}",
             f"recovered_down = {int(fall.recovered)}",
             f"out_slow_v = {slow.differential:.6g}", f"out_fast_v = {fast.differential:.6g}",
             f"cm_slow_v = {slow.common:.6g}", f"cm_fast_v = {fast.common:.6g}"]
    for name, result in (("up", rise), ("down", fall)):
        lines += [f"recover_{name}_diff_us = {result.differential_time * 1e6:.6g}",
                  f"recover_{name}_cm_us = {result.common_time * 1e6:.6g}"]

    # the fast reference is the last read of its own stretch, so only the
    # change back can end outside its band
    if not fall.recovered:
        lines.append("note: recover_down_us is a lower bound, the record's length after the change back, "
                     "because the output is still outside its band at the last read")
    return lines


KINDS = {"sine": post_sine, "sine20": post_sine20, "settle": post_settle, "settle_held": post_settle_held,
         "loop": post_loop, "cmloop": post_cmloop, "boostloop": post_boostloop, "hold": post_hold,
         "memory": post_memory, "sdr": post_sdr, "mode_change": post_mode_change}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in KINDS:
        print(f"usage: post.py {'|'.join(KINDS)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = KINDS[arguments[0]](Path(folder))
    except (measure.MeasurementError, DataError, BenchError) as problem:
        print(f"post.py {arguments[0]} failed: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
