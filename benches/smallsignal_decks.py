#!/usr/bin/env python3
"""Writes the small-signal decks benches/loop.sp, cmloop.sp, boostloop.sp, noise.sp and core_loop.sp.

The decks share their tie, trim and check blocks, so they are typed out
here. Edit this script, not the decks, and rerun it. It writes into benches/,
or into the folder given as its one argument.
"""

import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
SPICE = BENCHES.parent / "spice"
GENERATED = "* written by benches/smallsignal_decks.py, edit that script and rerun it\n"
DECKS = {}


# capacitor sizes from the netlists
MIM_AREA = 1.5
MIM_PERIMETER = 0.04
TRIM_CODE = 16


class NetlistError(Exception):
    pass


def subcircuit(path, name):
    """The instance lines of one subcircuit, each split into fields."""
    lines, inside = [], False
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and fields[1] == name:
            inside = True
        elif fields[0].lower() == ".ends" and inside:
            return lines
        elif inside:
            lines.append(fields)
    raise NetlistError(f"{path}: no subcircuit {name}")


def microns(text, where):
    scale = 1.0
    if text.endswith("u"):
        text = text[:-1]
    else:
        scale = 1e6
    try:
        value = float(text) * scale
    except ValueError:
        raise NetlistError(f"{where}: {text!r} is not a length") from None
    if not value > 0:
        raise NetlistError(f"{where}: length {value} um is not positive")
    return value


class Mim:
    """One cap_cmim instance, its w and l in um as the netlist gives them."""

    def __init__(self, path, fields):
        where = f"{path}: {fields[0]}"
        if "cap_cmim" not in fields:
            raise NetlistError(f"{where} is not a cap_cmim")
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        if "w" not in sizes or "l" not in sizes:
            raise NetlistError(f"{where} has no w or l")
        self.w, self.l = microns(sizes["w"], where), microns(sizes["l"], where)

    def expression(self):
        """Capacitance in fF, as a .param expression that shows the drawn sizes."""
        w, l = f"{self.w:.10g}", f"{self.l:.10g}"
        return f"{MIM_AREA}*{w}*{l} + {MIM_PERIMETER}*2*({w} + {l})"


def instance(path, lines, name):
    for fields in lines:
        if fields[0] == name:
            return fields
    raise NetlistError(f"{path}: no instance {name}")


def network():
    """Cs, Cf main and the trim units of the code, read from the sampler and trim array."""
    sampler_path, trim_path = SPICE / "sampler.spice", SPICE / "trim_array.spice"
    sampler = subcircuit(sampler_path, "sampler")
    unit = subcircuit(trim_path, "trim_unit")
    array = subcircuit(trim_path, "trim_array")

    # units on each bit's switch
    selected, idle = 0, 0
    selected_nets = []
    for fields in array:
        if fields[-1] != "trim_switch":
            continue
        bit = fields[6]
        if not bit.startswith("trim") or not bit[4:].isdigit():
            raise NetlistError(f"{trim_path}: {fields[0]} has no trim bit on its sixth node")
        units = sum(1 for other in array if other[-1] == "trim_unit" and other[3:5] == fields[1:3])
        if units != 2 ** int(bit[4:]):
            raise NetlistError(f"{trim_path}: bit {bit} has {units} units, not {2 ** int(bit[4:])}")
        if TRIM_CODE >> int(bit[4:]) & 1:
            selected += units
            selected_nets.append(tuple(fields[1:3]))
        else:
            idle += units
    if selected + idle != 31:
        raise NetlistError(f"{trim_path}: {selected + idle} trim units, not 31")
    if len(selected_nets) != 1:
        raise NetlistError(f"code {TRIM_CODE} sets {len(selected_nets)} bits, the noise deck follows one")
    return {
        "sample": Mim(sampler_path, instance(sampler_path, sampler, "xcsp")),
        "feedback": Mim(sampler_path, instance(sampler_path, sampler, "xcfp")),
        "unit": Mim(trim_path, instance(trim_path, unit, "xcp")),
        "selected": selected,
        "idle": idle,
        "selected_nets": selected_nets[0],
    }


NETWORK = network()


def with_note(deck):
    """The title line stays first, as ngspice requires."""
    title, rest = deck.split("\n", 1)
    return title + "\n" + GENERATED + rest

NODES = {
    "xp": "v(xp)", "xn": "v(xn)", "bsp": "v(xsamp.bsp)", "bsn": "v(xsamp.bsn)",
    "gs": "v(xsamp.xsh.gate)", "gp": "v(xsamp.xfp.gate)", "gn": "v(xsamp.xfn.gate)",
    "outcm": "(v(voutp) + v(voutn))/2",
}
ALL = ["xp", "xn", "bsp", "bsn", "gs", "gp", "gn", "outcm"]
SAVE_NODES = "xp xn xsamp.bsp xsamp.bsn xsamp.xsh.gate xsamp.xfp.gate xsamp.xfn.gate"

def measures(prefix, time, gate, keys=ALL + ["gate"]):
    lines = []
    for key in keys:
        node = {"outcm": "outcm", "gate": f"v({gate})"}.get(key, NODES.get(key))
        lines.append(f"meas tran {prefix}_{key} find {node} at={time}")
    return "\n".join(lines)

# clocked run past start-up, ended near 4.5 us, 2 ns before each phase ends
RUN_NS = 4400
DRIFT_PERIODS = 5


class Mode:
    """A bias mode of the stage: the deck name's suffix, the clock period and the fast pin."""

    def __init__(self, suffix, period_ns, fast, words):
        self.suffix, self.period_ns, self.fast, self.words = suffix, period_ns, fast, words

    def read_ns(self, phase):
        start = RUN_NS // self.period_ns * self.period_ns
        return start + {"phi1": self.period_ns // 2, "phi2": self.period_ns}[phase] - 2

    def params(self):
        """The deck's line after the network include, which overrides its defaults."""
        if not self.fast:
            return ""
        return f".param period={self.period_ns}n fast=1\n"

    def title(self, name, text):
        return f"{name}{self.suffix}: {text}{self.words}"


SLOW = Mode("", 100, 0, "")
FAST = Mode("20", 50, 1, ", fast mode at 20 MS/s")
DRIFT_KEYS = {"phi1": ["outcm", "xp", "xn"], "phi2": ALL}


def clocked_run(reads, gate, mode, step="0.1n", largest_step="0.2n"):
    """The clocked transient, the tie values read from it and their drift.

    reads maps each measure prefix to its phase. A failed meas keeps the old
    value of its vector, so every one starts from a sentinel, and the deck
    stops before printing a drift made of sentinels. The drift itself is a
    figure, judged by its own row.
    """
    period_ns = mode.period_ns
    stop = max(mode.read_ns(phase) for phase in reads.values())
    # the largest step is bounded because the cmloop deck stopped with too small a
    # step at 3.25 us at tt when ngspice chose its own
    # gear stopped with too small a step at phi2g rising edges, at corners that
    # moved with every change of the deck, and the trapezoidal rule ran through
    lines = ["option method=trap", f"tran {step} {stop}n 0 {largest_step}", "set clocked = $curplot",
             "let outcm = (v(voutp) + v(voutn))/2"]
    terms = []
    for prefix, phase in reads.items():
        time = mode.read_ns(phase)
        earlier = time - DRIFT_PERIODS * period_ns
        keys = DRIFT_KEYS[phase] + ["gate"]
        lines += [f"foreach key {' '.join(ALL)} gate", f"  let {prefix}_$key = 1e3", "end",
                  f"foreach key {' '.join(keys)}", f"  let was_{prefix}_$key = -1e3", "end"]
        lines.append(measures(prefix, f"{time}n", gate))
        lines.append(measures(f"was_{prefix}", f"{earlier}n", gate, keys))
        terms += [f"abs({prefix}_{key} - was_{prefix}_{key})" for key in keys]
    # one max a line, since ngspice takes exponential time over nested max calls
    largest = "\n".join(f"let drift_mv = max(drift_mv, 1e3*{term})" for term in terms)
    lines.append(f"""
* largest change of the tied values over the last {DRIFT_PERIODS} periods
let drift_mv = 0
{largest}
if drift_mv > 1e5
  echo "Error: a tie value of the clocked run was not measured"
  quit 1
end""")
    lines.append('echo "drift_mv = $&drift_mv"')
    return "\n".join(lines)


def phase_alters(phase):
    sup = "{$start}.supply"
    on = {"phi1": (1, 1, 0), "phi2": (0, 0, 1), "float": (0, 1, 0)}[phase]
    names = [("vp1e", on[0]), ("vp1d", on[1]), ("vp2g", on[2])]
    out = []
    for name, level in names:
        out.append(f"alter {name} dc = {sup if level else 0}")
        out.append(f"alter {name}b dc = {0 if level else sup}")
    return "\n".join(out)

def set_ties(prefix):
    return f"""foreach key {' '.join(ALL[:-1])}
  alter vt$key dc = {{$clocked}}.{prefix}_$key
end
alter vtoutcm dc = {{$clocked}}.{prefix}_outcm - {{$clocked}}.{prefix}_gate"""

# each op starts again from gmin stepping, and at ss_cold one of forty passes
# once needed ngspice's transient operating point, so the passes end once
# every tied node is within 10 uV
TRIM_DONE_V = 1e-5


def trim(prefix, keys, passes=40):
    nows = "\n".join(f"let now_{k} = {NODES[k]}" for k in keys)
    nows_in = "\n".join(f"  let now_{k} = {NODES[k]}" for k in keys)
    keylist = " ".join(keys)
    return f"""op
{nows}
foreach key {keylist}
  let e_$key = now_$key - {{$clocked}}.{prefix}_$key
  let vt_$key = @vt$key[dc]
  alter vt$key dc = vt_$key - e_$key
end
repeat {passes}
  set previous = $curplot
  op
{nows_in}
  let worst = 0
  foreach key {keylist}
    let e_$key = now_$key - {{$clocked}}.{prefix}_$key
    let worst = max(worst, abs(e_$key))
    let vt_$key = @vt$key[dc]
    let step = e_$key
    let moved = vt_$key - {{$previous}}.vt_$key
    if abs(moved) > 1e-6
      let slope = (e_$key - {{$previous}}.e_$key)/moved
      if slope > 0.03
        let step = e_$key/slope
      end
    end
    alter vt$key dc = vt_$key - step
  end
  if worst < {TRIM_DONE_V}
    break
  end
end
op"""

def check(prefix, gate, label, keys):
    # keys judged: output cm, summing nodes, cmfb gate, plus boost gates where tied
    terms = [f"abs((v(voutp) + v(voutn))/2 - {{$clocked}}.{prefix}_outcm)",
             f"abs(v({gate}) - {{$clocked}}.{prefix}_gate)",
             f"abs(v(xp) - {{$clocked}}.{prefix}_xp)",
             f"abs(v(xn) - {{$clocked}}.{prefix}_xn)"]
    for k in keys:
        terms.append(f"abs({NODES[k]} - {{$clocked}}.{prefix}_{k})")
    expr = terms[0]
    for t in terms[1:]:
        expr = f"max({expr}, {t})"
    name = f"op_error{label}_mv"
    what = f"the{label.replace('_', ' ')} operating point" if label else "the operating point"
    return f"""let op_error_mv = 1e9
let op_error_mv = 1e3*{expr}
echo "{name} = $&op_error_mv"
if op_error_mv > 5
  echo "Error: {what} is $&op_error_mv mV from the clocked run, more than 5 mV"
  quit 1
end"""


def ties(gate):
    """Noiseless dc paths that every deck needs: the cmfb gate tie and the feedback."""
    return f"""* cmfb gate tie
* 100 Mohm, because the off switch of the cm section's gate line leaks about
* 1 nA at ff_hot, and against 1 Gohm the op then railed the outputs. With the
* 2.8 pF of sink gate on the node it still acts below 600 Hz
rtcm {gate} tcm 100meg noisy=0

* differential dc path from each output to the summing node that feeds it back
* with the boosted ota's 61 to 65 dB the differential dc of the held network is
* open loop, and op then often fails; 10 Gohm closes that loop below 10 Hz
rfbp voutp xp 10g noisy=0
rfbn voutn xn 10g noisy=0"""

def differential_loop(voltages=("vprp", "vprn"), currents=("iprp", "iprn")):
    """Tian's runs at the ota inputs and the differential half of each, as loop, core_loop and boostloop write them."""
    positive, negative = voltages
    return f"""{tian_runs(list(voltages), list(currents))}

* differential half of each run
let v1 = ({{$run1}}.gxp - {{$run1}}.gxn)/2
let i1 = ({{$run1}}.{positive}#branch - {{$run1}}.{negative}#branch)/2
let v2 = (gxp - gxn)/2
let i2 = ({positive}#branch - {negative}#branch)/2
set wr_vecnames
set wr_singlescale
wrdata loop.dat i1 v1 i2 v2"""


def held_phase2(gate):
    """The amplification phase held at the clocked values, as the loop and boostloop decks use it."""
    return f"""* amplification phase held, floating nodes tied to the clocked values
{phase_alters("phi2")}
{set_ties("tr")}

* ties corrected for leakage, one plain step and then secant steps
{trim("tr", ALL)}

* operating point against the clocked run
{check("tr", gate, "", ["gs", "gp", "gn"])}"""


def tian_runs(voltages, currents):
    """Tian's two ac runs: voltage injection, kept as run1, then current injection."""
    def alter(names, magnitude):
        return "\n".join(f"alter {name} acmag = {magnitude}" for name in names)
    return f"""* run 1, voltage injection
{alter(currents, 0)}
{alter(voltages, 1)}
ac dec 20 1k 10g
set run1 = $curplot

* run 2, current injection
{alter(voltages, 0)}
{alter(currents, 1)}
ac dec 20 1k 10g"""

START = """.control
save vdda voutp voutn {save} {gate} ibias {extra}

* gate tie offset from the sink bias, so the outputs start near their common mode
op
let supply = v(vdda)
alter vtoutcm dc = supply/2 - v(ibias)
set start = $curplot
"""

# source capacitance at the stage's inputs, each deck's own. the clocked runs
# stopped with too small a step near a phase-2 edge, in trouble at vinp, with
# none (cmloop at tt, loop at ss, 85 C, bcs) and with 0.2 pF (boostloop at tt),
# and 2 pF put the cmloop deck's sampling-phase operating point at ss_cold
# 270 mV from its clocked run, so each deck keeps a value that ran at every
# corner. The loop deck went from 0.2 to 0.5 pF when the fast-mode gain unit
# moved its stop at 0.2 pF to tt
SOURCE_PF = {"loop": 0.5, "cmloop": 0.2, "boostloop": 2, "noise": 0.2,
             "loop20": 0.2, "cmloop20": 0.2, "boostloop20": 2, "noise20": 0.2}


# 0.1 fF from every node to ground, four orders below the smallest node
# capacitance that matters. It went in against the stops at phi2g edges and
# did not end them alone, but every run at every corner since has had it
CSHUNT = ".options cshunt=1e-16"


def source(name):
    return f".param csource={SOURCE_PF[name]:g}p"


# loop
def loop_deck(mode):
    gate = "xcore.vcmfb"
    loop = f"""{mode.title("loop", "differential loop gain of the amplification-phase network, Tian's probe at the ota inputs")}
.include spice/wire_loads.spice
.include benches/smallsignal_network.inc
{mode.params()}{source("loop" + mode.suffix)}
.options method=gear reltol=1e-4
{CSHUNT}
* ota with a probe in each input; xp feeds the inverting input for voutp
xcore gxn gxp voutp voutn vbp vbpc vbnc ibias vocm phi1e phi1e_b phi2g phi2g_b fast fast_b vdda vss ota_core
vprp gxp xp dc 0 ac 0
vprn gxn xn dc 0 ac 0 180
iprp 0 gxp dc 0 ac 0
iprn 0 gxn dc 0 ac 0 180

{ties(gate)}

{START.format(save=SAVE_NODES, gate=gate, extra="gxp gxn vprp#branch vprn#branch")}
* clocked run past start-up, node values at the end of the 45th amplification phase
{clocked_run({"tr": "phi2"}, gate, mode)}

{held_phase2(gate)}

{differential_loop()}
.endc
.end
"""
    return with_note(loop)

# cmloop
def cm_phase(n, name, phase, keys, boost, record, gate="vcmfb"):
    return f"""
* {name} held, ties set to the clocked values of that phase
{phase_alters(phase)}
{set_ties(f"tr{n}")}

* {"gate tie corrected for leakage, the other nodes have switches beside them" if phase == "phi1" else "ties corrected for leakage, one plain step and then secant steps"}
{trim(f"tr{n}", keys)}

* operating point against the clocked run
{check(f"tr{n}", gate, f"_phi{n}", boost)}

{tian_runs(["vprb"], ["iprb"])}

* record of both runs
let v1 = {{$run1}}.gcm
let i1 = {{$run1}}.vprb#branch
let v2 = gcm
let i2 = vprb#branch
wrdata {record} i1 v1 i2 v2
"""

def cmloop_deck(mode):
    gate = "vcmfb"
    cmloop = f"""{mode.title("cmloop", "common-mode loop gain in the sampling and amplification phases, Tian's probe at the cmfb gate")}
.include spice/ota.spice
.include spice/boost.spice
.include spice/cmfb.spice
.include spice/wire_loads.spice
.include benches/smallsignal_network.inc
{mode.params()}{source("cmloop" + mode.suffix)}
.options method=gear reltol=1e-4
{CSHUNT}
* ota, boosters and cmfb as wired in ota_core, with the probe in the gate net
* the loop closes inside ota_core, so this deck runs the schematics even
* once ota_core is drawn
xota xn xp voutp voutn gcm gcp gcn foldp foldn fref vbp vbpf vbpc vbnc ibias fast fast_b vdda vss ota
xboostp foldp fref gcp vbp vbpf vdda vss boost
xboostn foldn fref gcn vbp vbpf vdda vss boost
xcmfb voutp voutn vcmfb vocm ibias phi1e phi1e_b phi2g phi2g_b vdda vss cmfb
vprb gcm vcmfb dc 0 ac 0
iprb 0 gcm dc 0 ac 0

{ties(gate)}

{START.format(save=SAVE_NODES, gate=gate, extra="gcm vprb#branch")}
* clocked run past start-up, node values at the end of the 45th sampling and amplification phases
{clocked_run({"tr1": "phi1", "tr2": "phi2"}, gate, mode)}
set wr_vecnames
set wr_singlescale
{cm_phase(1, "sampling phase", "phi1", ["outcm"], [], "loop_phi1.dat")}{cm_phase(2, "amplification phase", "phi2", ALL, ["gs", "gp", "gn"], "loop.dat")}.endc
.end
"""
    return with_note(cmloop)

# boostloop
def boost_runs(side, probes, record):
    voltage, current = probes
    return f"""{tian_runs([voltage], [current])}

* record of the {side} booster
let v1 = {{$run1}}.gc{side[0]}
let i1 = {{$run1}}.{voltage}#branch
let v2 = gc{side[0]}
let i2 = {voltage}#branch
wrdata {record} i1 v1 i2 v2
alter {current} acmag = 0"""

def boostloop_deck(mode):
    gate = "vcmfb"
    boostloop = f"""{mode.title("boostloop", "loop gain of each gain-boost amplifier, Tian's probe at its cascode gate, amplification-phase network")}
.include spice/ota.spice
.include spice/boost.spice
.include spice/cmfb.spice
.include spice/wire_loads.spice
.include benches/smallsignal_network.inc
{mode.params()}{source("boostloop" + mode.suffix)}
.options method=gear reltol=1e-4
{CSHUNT}
* ota, boosters and cmfb as wired in ota_core, with a probe between each
* booster output and its cascode gate, and the loop bench's probe in each
* ota input for the main loop's crossover
xota gxn gxp voutp voutn vcmfb gcp gcn foldp foldn fref vbp vbpf vbpc vbnc ibias fast fast_b vdda vss ota
xboostp foldp fref bop vbp vbpf vdda vss boost
xboostn foldn fref bon vbp vbpf vdda vss boost
xcmfb voutp voutn vcmfb vocm ibias phi1e phi1e_b phi2g phi2g_b vdda vss cmfb
vprp gcp bop dc 0 ac 0
vprn gcn bon dc 0 ac 0
iprp 0 gcp dc 0 ac 0
iprn 0 gcn dc 0 ac 0
vmlp gxp xp dc 0 ac 0
vmln gxn xn dc 0 ac 0 180
imlp 0 gxp dc 0 ac 0
imln 0 gxn dc 0 ac 0 180

{ties(gate)}

{START.format(save=SAVE_NODES, gate=gate, extra="gcp gcn vprp#branch vprn#branch gxp gxn vmlp#branch vmln#branch")}
* clocked run past start-up, node values at the end of the 45th amplification phase
{clocked_run({"tr": "phi2"}, gate, mode)}

{held_phase2(gate)}

* one booster at a time, the other probe left as a plain wire
set wr_vecnames
set wr_singlescale
{boost_runs("positive", ("vprp", "iprp"), "loop_p.dat")}

{boost_runs("negative", ("vprn", "iprn"), "loop_n.dat")}

* main loop, both boosters closed
{differential_loop(("vmlp", "vmln"), ("imlp", "imln"))}
.endc
.end
"""
    return with_note(boostloop)

# noise
def noise_deck(mode):
    gate = "xcore.vcmfb"
    noise_start = START.format(save=SAVE_NODES, gate=gate, extra="bfp bfn " + " ".join("xtrim." + net for net in NETWORK["selected_nets"]) + " poly plain").replace("set start = $curplot", "let poly_ohm = v(poly)/1n\nlet plain_ohm = v(plain)/1n\nset start = $curplot")
    noise = f"""{mode.title("noise", "input-referred differential sampled noise, .noise of the sampling and amplification networks")}
.include spice/wire_loads.spice
.include benches/smallsignal_network.inc
{mode.params()}{source("noise" + mode.suffix)}
.options method=gear reltol=1e-4
{CSHUNT}
.options sparse

xcore xn xp voutp voutn vbp vbpc vbnc ibias vocm phi1e phi1e_b phi2g phi2g_b fast fast_b vdda vss ota_core

{ties(gate)}

* charge held on the summing nodes when phi1e opens, over the signal capacitance
* vq = a*x - (csample*bs + cfeedback*bf + ctrim*u)/csignal, differential, with
* a = ctot/csignal measured in the deck; caps in fF from the sampler and trim
* array netlists at code {TRIM_CODE}
.param csample = {{{NETWORK["sample"].expression()}}}
.param cfeedback = {{{NETWORK["feedback"].expression()}}}
.param ctrim = {{{NETWORK["selected"]}*({NETWORK["unit"].expression()})}}
.param csignal = {{csample + cfeedback + ctrim}}
esx qx 0 xp xn 1
esb qb qx xsamp.bsp xsamp.bsn {{-csample/csignal}}
esf qf qb bfp bfn {{-cfeedback/csignal}}
esu vq qf {" ".join("xtrim." + net for net in NETWORK["selected_nets"])} {{-ctrim/csignal}}

* rppd thermal noise check against a plain resistor of the same size
ipoly 0 poly dc 1n
xrpoly poly 0 0 rppd w=1u l=48u
iplain 0 plain dc 1n
rplain plain 0 12.5k

{noise_start}
* clocked run past start-up, node values at the end of the 45th sampling and amplification phases
{clocked_run({"tr1": "phi1", "tr2": "phi2"}, gate, mode)}

* .noise runs only with every vector saved
delete all

* ctot/csignal from the divider, summing nodes floating and bottom plates on the input
{phase_alters("float")}
{set_ties("tr1")}
{trim("tr1", ["xp", "xn", "outcm"], passes=4)}
alter vsp acmag = 0.5
alter vsn acmag = 0.5
ac lin 1 100k 100k
let bottom = -@esb[gain]*(v(xsamp.bsp) - v(xsamp.bsn)) - @esf[gain]*(v(bfp) - v(bfn)) - @esu[gain]*(v(xtrim.{NETWORK["selected_nets"][0]}) - v(xtrim.{NETWORK["selected_nets"][1]}))
let ctot_ratio = 0
let ctot_ratio = real(bottom/(v(xp) - v(xn)))
echo "ctot_ratio = $&ctot_ratio"
if ctot_ratio < 1 or ctot_ratio > 1.5
  echo "Error: ctot/csignal of $&ctot_ratio is outside 1 to 1.5"
  quit 1
end
alter esx gain = ctot_ratio
alter vsp acmag = 0
alter vsn acmag = 0

* sampling phase held, only the cmfb gate floats
{phase_alters("phi1")}
{set_ties("tr1")}
{trim("tr1", ["outcm"])}
{check("tr1", gate, "_phi1", [])}

* sampled charge noise, already input-referred
let onoise_total = -1
noise v(vq) vsp dec 20 10k 100g
let vn_phi1 = onoise_total
set phi1_noise = $curplot

* amplification phase held, ties set to its clocked values
{phase_alters("phi2")}
{set_ties("tr2")}
{trim("tr2", ALL)}
{check("tr2", gate, "_phi2", ["gs", "gp", "gn"])}

* output noise at the end of the amplification phase
let onoise_total = -1
noise v(voutp, voutn) vsp dec 20 10k 100g
let vn_phi2 = onoise_total
set phi2_noise = $curplot

* rppd against a plain resistor over the same band, power per ohm
let onoise_total = -1
noise v(poly) vsp dec 1 1k 10k
let vn_poly = onoise_total
set poly_noise = $curplot
let onoise_total = -1
noise v(plain) vsp dec 1 1k 10k
let vn_plain = onoise_total
let vn_poly = {{$poly_noise}}.vn_poly
let rppd_noise_ratio = 0
if vn_poly > 0 and vn_plain > 0
  let rppd_noise_ratio = (vn_poly^2/{{$start}}.poly_ohm)/(vn_plain^2/{{$start}}.plain_ohm)
end
echo "rppd_noise_ratio = $&rppd_noise_ratio"
if rppd_noise_ratio < 0.9 or rppd_noise_ratio > 1.1
  echo "Error: rppd shows $&rppd_noise_ratio of the thermal noise of a plain resistor"
  quit 1
end

* phase 2 referred to the input through the gain of 2
let vn1 = {{$phi1_noise}}.vn_phi1
let vn2 = {{$phi2_noise}}.vn_phi2
if vn1 <= 0 or vn2 <= 0
  echo "Error: a noise run gave no result"
  quit 1
end
let vn_phi1_uvrms = 1e6*vn1
let vn_phi2_out_uvrms = 1e6*vn2
let vn_in_uvrms = 1e6*sqrt(vn1^2 + vn2^2/4)
echo "vn_phi1_uvrms = $&vn_phi1_uvrms"
echo "vn_phi2_out_uvrms = $&vn_phi2_out_uvrms"
echo "vn_in_uvrms = $&vn_in_uvrms"
.endc
.end
"""
    return with_note(noise)


for mode in (SLOW, FAST):
    DECKS[f"loop{mode.suffix}.sp"] = loop_deck(mode)
    DECKS[f"cmloop{mode.suffix}.sp"] = cmloop_deck(mode)
    DECKS[f"boostloop{mode.suffix}.sp"] = boostloop_deck(mode)
    DECKS[f"noise{mode.suffix}.sp"] = noise_deck(mode)


# core_loop
def capacitors(prefix, count, top, bottom, mim):
    return "\n".join(f"x{prefix}_{index} {top} {bottom} cap_cmim w={mim.w:.10g}u l={mim.l:.10g}u mm_ok=1"
                     for index in range(count))

def mim_line(name, top, bottom, mim):
    return f"{name} {top} {bottom} cap_cmim w={mim.w:.10g}u l={mim.l:.10g}u mm_ok=1"

sample, feedback, unit = NETWORK["sample"], NETWORK["feedback"], NETWORK["unit"]
core_loop = f"""core_loop: differential loop gain of the ota core alone in the amplification-phase network of kit capacitors, Tian's probe at its inputs
.include spice/bias.spice
.options method=gear reltol=1e-4

vdda vdda 0 {{vdd}}
vss vss 0 0
ib vdda ibias 20u
xbias ibias vbnc vbp vbpc vcm_x vocm vdda vss bias

* amplification phase held
vphi1 phi1 0 0
vphi1b phi1_b 0 {{vdd}}
vphi2 phi2 0 {{vdd}}
vphi2b phi2_b 0 0

* 10 MS/s bias
vfast fast 0 0
vfastb fast_b 0 {{vdd}}

* core with a probe in each input; xp feeds the inverting input for voutp
xcore gxn gxp voutp voutn vbp vbpc vbnc ibias vocm phi1 phi1_b phi2 phi2_b fast fast_b vdda vss ota_core
vprp gxp xp dc 0 ac 0
vprn gxn xn dc 0 ac 0 180
iprp 0 gxp dc 0 ac 0
iprn 0 gxn dc 0 ac 0 180

* feedback network at code {TRIM_CODE} without its switches, sizes from the sampler and trim array
* netlists: cs bottom plates shorted, cf main and the selected trim units on the
* outputs, idle units on vocm
{mim_line("xcsp", "xp", "bs", sample)}
{mim_line("xcsn", "xn", "bs", sample)}
{mim_line("xcfp", "xp", "voutp", feedback)}
{mim_line("xcfn", "xn", "voutn", feedback)}
{capacitors("usp", NETWORK["selected"], "xp", "voutp", unit)}
{capacitors("usn", NETWORK["selected"], "xn", "voutn", unit)}
{capacitors("uip", NETWORK["idle"], "xp", "vocm", unit)}
{capacitors("uin", NETWORK["idle"], "xn", "vocm", unit)}

* sar dac stand-in, 2 pF a side
xclp voutp vss cap_cmim w=36.5u l=36.5u mm_ok=1
xcln voutn vss cap_cmim w=36.5u l=36.5u mm_ok=1

* output midpoint
rop voutp ocm 1g noisy=0
ron voutn ocm 1g noisy=0

* cmfb gate tie
* the gate follows the output midpoint, less vocm - vbn as the refresh caps
* set it in steady state, so the dc output common mode is in closed loop. The
* deck trims vcmoff until that common mode sits at vocm, because leakage
* through the tie moves it. A b source, since the output terminals of an e
* source would load the 0.5 Gohm midpoint.
rtcm xcore.vcmfb tcm 1g noisy=0
btcm tcm 0 v = v(ocm) + v(ibias) - v(vocm) + v(cmoff)
vcmoff cmoff 0 0

* shorted cs bottom plates on vocm
rtbs bs vocm 1g noisy=0

* summing nodes
* 10 Gohm from each output closes the differential dc loop, as in the loop
* bench. The deck trims the 1 Gohm tie until the summing-node common mode sits
* at vcm_x, because the input pair's gate leakage moves it by some 50 mV.
rfbp voutp xp 10g noisy=0
rfbn voutn xn 10g noisy=0
rtxp xp tx 1g noisy=0
rtxn xn tx 1g noisy=0
vtx tx 0 {{vdd/6}}

.control
save voutp voutn xp xn bs vcm_x vocm gxp gxn vprp#branch vprn#branch

* ties corrected for leakage
op
repeat 6
  let tie = @vtx[dc]
  alter vtx dc = tie - 1.1*((v(xp) + v(xn))/2 - v(vcm_x))
  let offset = @vcmoff[dc]
  alter vcmoff dc = offset + (v(voutp) + v(voutn))/2 - v(vocm)
  op
end

* operating point against its ties
let op_error_mv = 1e9
let op_error_mv = 1e3*max(max(abs((v(xp) + v(xn))/2 - v(vcm_x)), abs(v(bs) - v(vocm))), abs((v(voutp) + v(voutn))/2 - v(vocm)))
echo "op_error_mv = $&op_error_mv"
if op_error_mv > 5
  echo "Error: the operating point is $&op_error_mv mV from its ties, more than 5 mV"
  quit 1
end

{differential_loop()}
.endc
.end
"""
DECKS["core_loop.sp"] = with_note(core_loop)


def main(arguments):
    if len(arguments) > 1:
        print("usage: smallsignal_decks.py [folder]", file=sys.stderr)
        return 2
    folder = Path(arguments[0]) if arguments else BENCHES
    if not folder.is_dir():
        print(f"smallsignal_decks.py: {folder} is not a folder", file=sys.stderr)
        return 2
    for name, deck in DECKS.items():
        (folder / name).write_text(deck)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
