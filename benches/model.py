#!/usr/bin/env python3
"""Model command bench: the real-number model's parameters from transistor runs, then model against transistors.

signoff runs it from the project root once for each corner, with
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set. With the
argument fast it fits the fast mode's parameters at 20 MS/s from the 450 ohm
source that 20 MS/s needs, and checks the agreement there; the noise, the
SNDR and the reads with the pin fast driven from a testbench variable are the
10 MS/s run's alone.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from scstage import measure, model_fit, trim  # noqa: E402
from scstage.runs import (PERIOD, PERIOD_FAST, SOURCE_FAST_OHM, BenchError, environment_path,  # noqa: E402
                          periodic_drift, prepare, pwl, run_deck, simulate, stage_head, supply)
from scstage.wrdata import DataError, column  # noqa: E402

LEVEL_EDGE = 1e-9
TIME_STEP = 0.05e-9
# 0.2 ns steps gave the parameters of 0.05 ns steps to four digits at tt, in half the time
MAX_STEP = 0.2e-9
CODE = 16

# input of each sample in the parameter run: start-up and offset, a small step
# for tau, two dc levels for the gain, with a large step between them for the slew
PARAMETER_LEVELS = (0.0,) * 13 + (0.05, 0.225, 0.225, -0.225, -0.225)
OFFSET_SAMPLE = 12
SMALL_SAMPLE = 13
HIGH_SAMPLE = 15
LARGE_SAMPLE = 16
LOW_SAMPLE = 17

# part of the large step over which the fast mode's tau is fitted
LARGE_TAU_WINDOW = (3e-2, 1e-3)

# the settle bench's step, sampled in sample 12
STEP_LEVELS = (-0.225,) * 12 + (0.225,)
STEP_SAMPLE = 12

SINE_CYCLES = 67
SINE_SAMPLES = 1024
SINE_AMPLITUDE = 10 ** (-1 / 20) * measure.FULL_SCALE / 2 / 2
NOISE_SEED = 1

CAPACITORS = (("cs", "spice/sampler.spice", "xcsp"),
              ("cf_main", "spice/sampler.spice", "xcfp"),
              ("cu", "spice/trim_array.spice", "xcp"))
CAPACITOR_FREQUENCY = 1e6
NOISE_DECK = "benches/noise.sp"
MODEL_SOURCES = ("benches/model_tb.sv", "rtl/sc_gain_stage_model.sv", "rtl/hold_ctrl.sv")

# forms of the model bench's pin fast besides the constant tie of the
# agreement run: figure, PIN and words
PIN_FORMS = (("pin_held", 1, "a variable low from time zero"),
             ("pin_late", 2, "a variable x until 1 ns, then low"))

# the fast mode's names of the fitted parameters in the model
FAST_NAMES = {"GAIN_ERROR": "GAIN_ERROR_FAST", "OFFSET_V": "OFFSET_FAST_V", "MEMORY": "MEMORY_FAST",
              "DELAY_NS": "DELAY_FAST_NS", "SLEW_V_PER_NS": "SLEW_FAST_V_PER_NS", "TAU_NS": "TAU_FAST_NS"}


class Rate:
    """Clocking of the runs: the period, the bench phi2 edge after each period's
    start, the input change before it, and the model's read instants."""

    def __init__(self, fast):
        self.fast = fast
        self.period = PERIOD_FAST if fast else PERIOD
        self.edge = self.period / 2 + 0.75e-9
        self.change = self.period / 4
        self.timing = model_fit.TWENTY if fast else model_fit.TEN


SLOW = Rate(False)


def capacitor_size(path, instance):
    """w and l of one cap_cmim instance in a netlist, as written."""
    pattern = re.compile(rf"^{instance}\s+\S+\s+\S+\s+cap_cmim\s+(.*)$", re.M)
    found = pattern.findall(path.read_text())
    if len(found) != 1:
        raise BenchError(f"{path} has {len(found)} cap_cmim instances named {instance}, not one")
    sizes = dict(re.findall(r"(\w+)=(\S+)", found[0]))
    if "w" not in sizes or "l" not in sizes:
        raise BenchError(f"{instance} in {path} has no w or l")
    return sizes["w"], sizes["l"]


def capacitor_deck(header, root=ROOT):
    lines = ["capacitors of the gain: cs, cf main and the trim unit on the kit's model",
             f'.include "{header}"']
    for name, path, instance in CAPACITORS:
        width, length = capacitor_size(root / path, instance)
        lines += [f"v{name} {name} 0 dc 0 ac 1", f"x{name} {name} 0 cap_cmim w={width} l={length}"]
    lines += [".control", "set numdgt=10", f"ac lin 1 {CAPACITOR_FREQUENCY:g} {CAPACITOR_FREQUENCY:g}"]
    for name, _, _ in CAPACITORS:
        lines += [f"let c_{name} = -imag(i(v{name}))/(2*pi*{CAPACITOR_FREQUENCY:g})", f"print c_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(log, name, source):
    """The one 'name = value' line that a deck echoed."""
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{source} printed {len(found)} lines '{name} = ...', not one")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{source} printed {name} = {found[0]!r}, not a number") from None
    if not np.isfinite(value):
        raise BenchError(f"{source} printed {name} = {value}")
    return value


def capacitors(folder, header):
    log, seconds = run_deck(folder, "capacitors", capacitor_deck(header))
    values = {name: printed(log, f"c_{name}", folder / "capacitors.log") for name, _, _ in CAPACITORS}
    for name, value in values.items():
        if not 1e-15 < value < 1e-11:
            raise BenchError(f"{name} measured {value:.4g} F, no capacitor of this stage")
    return values, seconds


def level_wave(levels, rate=SLOW):
    """Differential input, changed in the amplification phase before the sample that takes it."""
    points = [(0.0, levels[0])]
    for number in range(1, len(levels)):
        if levels[number] != levels[number - 1]:
            change = number * rate.period - rate.change
            points += [(change, levels[number - 1]), (change + LEVEL_EDGE, levels[number])]
    points.append((len(levels) * rate.period, levels[-1]))
    return pwl(points)


def stage_deck(title, levels, data_file, header, netlist, fixture, root=ROOT, rate=SLOW):
    stop = len(levels) * rate.period
    bits = trim.code_bits(CODE)
    lines = [
        *stage_head(title, header, netlist, fixture, root, rate.fast, SOURCE_FAST_OHM if rate.fast else None),
        "",
        f"vsig sd 0 {level_wave(levels, rate)}",
        "vhold hold_req 0 0",
        "vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})",
        *(f"v{name} {name} 0 {'{vdd}' if bit else '0'}"
          for name, bit in zip(("trim4", "trim3", "trim2", "trim1", "trim0"), bits)),
        "",
        ".save v(voutp) v(voutn) v(p2)",
        ".control",
        f"tran {TIME_STEP:g} {stop:.6g} 0 {MAX_STEP:g}",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {data_file} v(voutp) v(voutn) v(p2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def stage_run(folder, name, title, levels, header, netlist, fixture, rate=SLOW):
    text, stop = stage_deck(title, levels, f"{name}.dat", header, netlist, fixture, rate=rate)
    record, seconds = simulate(folder, name, text, stop)
    source = folder / f"{name}.dat"
    try:
        time = column(record, "time", source)
        vout_d = column(record, "v(voutp)", source) - column(record, "v(voutn)", source)
        phi2 = column(record, "v(p2)", source)
    except DataError as problem:
        raise BenchError(f"{source}: {problem}") from None
    moved = periodic_drift(time, vout_d, source, rate.period)
    return time, vout_d, phi2, moved, seconds


def noise(folder, header, netlist, root=ROOT):
    """The noise bench's deck at this corner: input-referred sampled noise in V rms."""
    text = (root / NOISE_DECK).read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.include (spice|benches)/", rf".include {root}/\1/", body, flags=re.M)
    deck = "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body])
    log, seconds = run_deck(folder, "noise", deck)
    return printed(log, "vn_in_uvrms", folder / "noise.log") * 1e-6, seconds


def model_run(folder, parameters, mode, root=ROOT, tag=None):
    """Compile the model with its parameters and run it; returns the lines it wrote.
    tag (default the mode) names the image, the log and the record."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    tag = tag or mode
    image = folder / f"model_{tag}.vvp"
    overrides = [f"-Pmodel_tb.{name}={value!r}" if isinstance(value, float) else f"-Pmodel_tb.{name}={value}"
                 for name, value in parameters.items()]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(image), *overrides,
                               *(str(root / name) for name in MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"the model does not compile: {compiled.stderr.strip()}")
    result = folder / f"model_{tag}.txt"
    result.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", image.name, f"+{mode}", f"+record={result.name}"], cwd=folder,
                          capture_output=True, text=True)
    (folder / f"model_{tag}.log").write_text(done.stdout + done.stderr)
    if done.returncode or not result.is_file():
        raise BenchError(f"the model's {tag} run failed; see {folder / f'model_{tag}.log'}")
    try:
        values = np.loadtxt(result, ndmin=2)
    except ValueError as problem:
        raise BenchError(f"{result} is garbled: {problem}") from None
    if values.size == 0 or not np.isfinite(values).all():
        raise BenchError(f"{result} is empty or holds a value that is not finite")
    return values


def parameters_from(capacitances, time, vout_d, phi2, noise_vrms, vdd, rate=SLOW):
    """Model parameters from the parameter run, named as in the model."""
    edge = {number: measure.phase_start(time, phi2, number * rate.period + rate.edge)
            for number in (OFFSET_SAMPLE, SMALL_SAMPLE, HIGH_SAMPLE, LARGE_SAMPLE, LOW_SAMPLE)}
    delay = rate.timing.read_delay
    offset = model_fit.read(time, vout_d, edge[OFFSET_SAMPLE], delay)
    high = model_fit.read(time, vout_d, edge[HIGH_SAMPLE], delay)
    low = model_fit.read(time, vout_d, edge[LOW_SAMPLE], delay)
    gain = model_fit.closed_loop_gain(high, low, PARAMETER_LEVELS[HIGH_SAMPLE], PARAMETER_LEVELS[LOW_SAMPLE])

    cs_over_cu = capacitances["cs"] / capacitances["cu"]
    cf_main_over_cu = capacitances["cf_main"] / capacitances["cu"]
    ideal = 1 + cs_over_cu / (cf_main_over_cu + CODE)

    small = model_fit.read(time, vout_d, edge[SMALL_SAMPLE], delay) - offset
    if rate.fast:
        # at 20 MS/s the read falls in the large step's tail, which the small
        # step's tau put 0.05% FS low at ss_hot, so tau is fitted there
        tau = model_fit.time_constant(time, vout_d, edge[LARGE_SAMPLE], high - low, LARGE_TAU_WINDOW,
                                      rate.timing)
    else:
        tau = model_fit.time_constant(time, vout_d, edge[SMALL_SAMPLE], small, timing=rate.timing)
    large = model_fit.slew(time, vout_d, edge[LARGE_SAMPLE], high, timing=rate.timing)

    # the memory is what the read keeps beyond the model's own settling, which
    # at 20 MS/s has not ended at the read instant
    unsettled = model_fit.response(high, low, delay, large.delay, large.rate, tau) - low
    memory = model_fit.memory(model_fit.read(time, vout_d, edge[LARGE_SAMPLE], delay) - unsettled, high, low)
    return {
        "VDDA_V": vdd,
        "CS_OVER_CU": cs_over_cu,
        "CF_MAIN_OVER_CU": cf_main_over_cu,
        "GAIN_ERROR": 1 - gain / ideal,
        "OFFSET_V": offset,
        "MEMORY": memory,
        "DELAY_NS": large.delay * 1e9,
        "SLEW_V_PER_NS": large.rate * 1e-9,
        "TAU_NS": tau * 1e9,
        "NOISE_VRMS": noise_vrms,
        "NOISE_SEED": NOISE_SEED,
        "CODE": CODE,
    }


def quiet_parameters(parameters, rate):
    """The model's parameters with its noise off, in the rate's bias mode."""
    quiet = dict(parameters, NOISE_VRMS=0.0)
    if rate.fast:
        quiet = {FAST_NAMES.get(name, name): value for name, value in quiet.items()}
        quiet["FAST"] = 1
    return quiet


def read_at(model_step, delay):
    """The model's differential output delay after the phi2 edge, from its step record."""
    return float(np.interp(delay * 1e9, model_step[:, 0], model_step[:, 1]))


def pin_reads(folder, parameters, transistor_read, rate, root=ROOT):
    """The quiet model's read on the settle step for each form of the pin in
    PIN_FORMS; returns each form's read and its difference from the transistors'
    read in % of full scale."""
    reads = {}
    for name, form, _ in PIN_FORMS:
        model_step = model_run(folder, dict(quiet_parameters(parameters, rate), PIN=form), "step", root,
                               f"step_{name}")
        model_read = read_at(model_step, rate.timing.read_delay)
        reads[name] = model_read, abs(model_read - transistor_read) / measure.FULL_SCALE * 100
    return reads


def agreement_run(folder, parameters, header, netlist, fixture, rate, root=ROOT):
    """The settle step on the transistors and on the quiet model; returns the agreement, reads, drift and CPU s."""
    time, vout_d, phi2, moved, seconds = stage_run(
        folder, "step", "model agreement: the settle step on the transistors",
        STEP_LEVELS, header, netlist, fixture, rate)
    quiet = quiet_parameters(parameters, rate)
    model_step = model_run(folder, quiet, "step", root)
    try:
        edge = measure.phase_start(time, phi2, STEP_SAMPLE * rate.period + rate.edge)
        agreement = model_fit.agreement(time, vout_d, edge, model_step[:, 0] * 1e-9, model_step[:, 1], rate.timing)
        transistor_read = model_fit.read(time, vout_d, edge, rate.timing.read_delay)
    except measure.MeasurementError as problem:
        raise BenchError(f"{folder / 'step.dat'}: {problem}") from None
    model_read = read_at(model_step, rate.timing.read_delay)
    return agreement, transistor_read, model_read, moved, seconds


def run(rate=SLOW, root=ROOT):
    folder = environment_path("SIGNOFF_DIR")
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    vdd = supply()
    fixture = prepare(folder, root)
    cpu = 0.0

    capacitances, seconds = capacitors(folder, header)
    cpu += seconds
    time, vout_d, phi2, moved, seconds = stage_run(
        folder, "parameters", "model parameters: offset, small step, dc levels and large step",
        PARAMETER_LEVELS, header, netlist, fixture, rate)
    cpu += seconds
    noise_vrms = 0.0
    if not rate.fast:
        noise_vrms, seconds = noise(folder, header, netlist, root)
        cpu += seconds
    try:
        parameters = parameters_from(capacitances, time, vout_d, phi2, noise_vrms, vdd, rate)
    except measure.MeasurementError as problem:
        raise BenchError(f"{folder / 'parameters.dat'}: {problem}") from None
    (folder / "model_parameters.txt").write_text(
        "".join(f"{name} = {value!r}\n" for name, value in parameters.items()))

    # agreement: model noise off, offset as measured on the nominal transistors
    agreement, transistor_read, model_read, step_moved, seconds = agreement_run(
        folder, parameters, header, netlist, fixture, rate, root)
    cpu += seconds
    moved = max(moved, step_moved)

    notes = [f"note: {name} = {value:.6g}" for name, value in parameters.items()]
    read_ns = rate.timing.read_delay * 1e9
    notes += [f"note: output at {read_ns:g} ns, transistors {transistor_read:.6f} V, model {model_read:.6f} V",
              f"note: {cpu:.1f} CPU s of ngspice"]
    lines = notes + [
        f"drift_uv = {moved * 1e6:.6g}",
        f"slew_v_per_ns = {parameters['SLEW_V_PER_NS']:.6g}",
        f"tau_ns = {parameters['TAU_NS']:.6g}",
        f"gain_error_pct = {parameters['GAIN_ERROR'] * 100:.6g}",
        f"offset_mv = {parameters['OFFSET_V'] * 1e3:.6g}",
        f"memory_ppm = {parameters['MEMORY'] * 1e6:.6g}",
        f"agreement_pct = {agreement:.6g}",
    ]
    if rate.fast:
        return lines

    reads = pin_reads(folder, parameters, transistor_read, rate, root)
    for name, _, words in PIN_FORMS:
        model_read, difference = reads[name]
        lines += [f"note: output at {read_ns:g} ns, pin fast from {words}, model {model_read:.6f} V",
                  f"{name}_pct = {difference:.6g}"]

    # sndr: noise on
    sine = model_run(folder, dict(parameters, SINE_CYCLES=SINE_CYCLES, SINE_SAMPLES=SINE_SAMPLES,
                                  SINE_AMPLITUDE_V=SINE_AMPLITUDE), "sine", root)
    try:
        sndr = model_fit.sndr(sine[:, 0], SINE_CYCLES)
    except measure.MeasurementError as problem:
        raise BenchError(f"model_sine.txt: {problem}") from None
    return lines + [f"noise_uvrms = {noise_vrms * 1e6:.6g}", f"sndr_db = {sndr:.6g}"]


def main(arguments):
    if arguments not in ([], ["fast"]):
        print("usage: model.py [fast]", file=sys.stderr)
        return 2
    try:
        lines = run(Rate(arguments == ["fast"]))
    except BenchError as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
