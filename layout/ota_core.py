import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KLAYOUT_PATH = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT_PATH)
sys.path.insert(0, KLAYOUT_PATH + "/python")
sys.path.insert(0, KLAYOUT_PATH + "/python/pycell4klayout-api/source/python")

import atexit
import shutil
import tempfile

# the kit's pcell library writes its preprocessed modules under one fixed name
# in the temporary folder, so two builds at once (planted-fault copies) broke
# each other there. each build gets a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="ota_core_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal3.pin": (30, 2), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

# pitches and clearances, um
UNIT_GAP = 0.34
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
COLUMN_WIDTH = 0.4
COLUMN_PITCH = 1.4
SUPPLY_WIDTH = 2.0
STRIP_WIDTH = 1.0
VIA = 0.19
VIA_PAD = 0.29


# netlists

def value_um(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_devices(path):
    devices = {}
    for line in open(os.path.join(ROOT, path)):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        device = {"model": model, "w": value_um(params["w"]), "l": value_um(params["l"])}
        if model == "cap_cmim":
            device["top"], device["bottom"] = nodes
        else:
            device["d"], device["g"], device["s"], device["b"] = nodes
            device["ng"] = int(params.get("ng", "1"))
        devices[words[0].lower()] = device
    return devices


def read_ports(path, name):
    for line in open(os.path.join(ROOT, path)):
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]


def read_boosts():
    """The devices of each boost instance of ota_core, named and wired as drawn.

    The side letter of the instance (xboostp, xboostn) ends each device name
    and each inner net, so xbt of xboostp is xbtp on net btp.
    """
    cell = read_devices("spice/boost.spice")
    ports = read_ports("spice/boost.spice", "boost")
    inner = {"tail": "bt", "diode": "bd"}
    devices = {}
    for line in open(os.path.join(ROOT, "spice/ota_core.spice")):
        words = line.split()
        if len(words) < 2 or words[-1] != "boost":
            continue
        side = words[0][-1].lower()
        nets = dict(zip(ports, words[1:-1]))
        for name, device in cell.items():
            devices[name + side] = {key: nets.get(value, inner.get(value, value) + side)
                                    if key in "dgsb" else value for key, value in device.items()}
    return devices


DEVICES = {**read_devices("spice/ota.spice"), **read_devices("spice/cmfb.spice"), **read_boosts()}
PORTS = read_ports("spice/ota_core.spice", "ota_core")


# layout and kit cells

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ota_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcell_cache = {}


def um(value):
    return f"{round(value, 4):g}u"


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcell_cache:
        pcell_cache[key] = layout.create_cell(name, "SG13_dev", params)
    return pcell_cache[key]


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_array(name, x0, y0, x1, y1, size, space, margin):
    count_x = max(1, int((x1 - x0 - 2 * margin + space) // (size + space)))
    count_y = max(1, int((y1 - y0 - 2 * margin + space) // (size + space)))
    start_x = (x0 + x1 - count_x * size - (count_x - 1) * space) / 2
    start_y = (y0 + y1 - count_y * size - (count_y - 1) * space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            box(name, x, y, x + size, y + size)


def via1(x, y):
    square("Via1", x, y, VIA)
    square("Metal1", x, y, VIA_PAD)


def via2(x, y):
    square("Via2", x, y, VIA)
    square("Metal2", x, y, VIA_PAD)
    square("Metal3", x, y, VIA_PAD)


# transistor units, one PCell instance each

class Unit:
    def __init__(self, name, ng, mirrored=False, dummy_of=None, supply=None):
        self.dummy = dummy_of is not None
        device = DEVICES[dummy_of or name]
        self.kind = "pmos" if "pmos" in device["model"] else "nmos"
        self.finger = device["w"] / device["ng"]
        self.l = device["l"]
        self.ng = ng
        self.mirrored = mirrored
        if self.dummy:
            self.nets = {"d": supply, "g": supply, "s": supply}
        else:
            self.nets = {key: device[key] for key in "dgs"}
        self.pitch = self.l + 0.38
        self.width = ng * self.pitch + 0.3

    def place(self, y):
        x = self.x
        cell = pcell(self.kind, w=um(self.finger * self.ng), l=um(self.l), ng=str(self.ng))
        if self.mirrored:
            trans = db.DCplxTrans(1, 180, True, x + self.width, y)
        else:
            trans = db.DCplxTrans(1, 0, False, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def local(self, offset):
        return self.x + (self.width - offset if self.mirrored else offset)

    def columns(self):
        for k in range(self.ng + 1):
            yield self.local(0.15 + k * self.pitch), "s" if k % 2 == 0 else "d"

    def gates(self):
        for k in range(self.ng):
            a, b = self.local(0.34 + k * self.pitch), self.local(0.34 + k * self.pitch + self.l)
            yield min(a, b), max(a, b)


def centroid_pattern(count):
    # signs for the left half so that both devices share one centroid;
    # the right half is the mirror with the devices swapped
    weights = [2 * i - (2 * count - 1) for i in range(count)]
    signs = [0] * count
    total = 0
    for i in sorted(range(count), key=lambda i: -abs(weights[i])):
        signs[i] = -1 if total * weights[i] > 0 else 1
        total += signs[i] * weights[i]
    left = ["a" if sign > 0 else "b" for sign in signs]
    right = ["b" if side == "a" else "a" for side in reversed(left)]
    return left + right


def pair(a, b, part=0, parts=1, ng=2):
    # part of a matched pair spread over several rows; odd parts swap sides
    total = DEVICES[a]["ng"] // ng
    count = total // parts + (1 if part < total % parts else 0)
    pattern = centroid_pattern(count)
    if part % 2:
        pattern = ["b" if side == "a" else "a" for side in pattern]
    return [(a if side == "a" else b, ng) for side in pattern]


def single(name, ng=2):
    return [(name, ng)] * (DEVICES[name]["ng"] // ng)


def side_by_side(*names):
    return [(name, DEVICES[name]["ng"]) for name in names]


def assemble(blocks, supply, dummies):
    # blocks run from the row's axis outward, each symmetric about it
    sequence = []
    for block in blocks:
        half = len(block) // 2
        sequence = block[:half] + sequence + block[half:]
    if dummies:
        first, last = sequence[0][0], sequence[-1][0]
        sequence = [("dummy", 2, first)] + sequence + [("dummy", 2, last)]
    units = []
    for index, item in enumerate(sequence):
        mirrored = index >= len(sequence) / 2
        if item[0] == "dummy":
            units.append(Unit("dummy", item[1], mirrored, dummy_of=item[2], supply=supply))
        else:
            units.append(Unit(item[0], item[1], mirrored))
    return units


# floorplan, bottom to top

ROWS = [
    ("sink_a", "vss", [pair("xsfp", "xsfn", 0, 2), pair("xsffp", "xsffn", 0, 2)], True),
    ("sink_b", "vss", [pair("xsfp", "xsfn", 1, 2), pair("xsffp", "xsffn", 1, 2)], True),
    ("sink_c", "vss", [single("xrs"), pair("xscp", "xscn"), pair("xscfp", "xscfn")], True),
    ("cascode_n", "vss", [single("xrc"), pair("xncp", "xncn"),
                          side_by_side("xbop", "xbdp", "xbdn", "xbon")], True),
    ("switch_n", "vss", [side_by_side("xs2bp", "xs2tp", "xs2tn", "xs2bn"),
                         side_by_side("xs1bp", "xs1tp", "xs1tn", "xs1bn"),
                         side_by_side("xfpn", "xfnn", "xfcn", "xfnd", "xfcd")], False),
    ("input_a", "vdda", [pair("xinp", "xinn", 0, 2)], True),
    ("input_b", "vdda", [pair("xinp", "xinn", 1, 2)], True),
    ("cascode_p_a", "vdda", [pair("xpcp", "xpcn", 0, 2), side_by_side("xbfp", "xbrp", "xbrn", "xbfn")], True),
    ("cascode_p_b", "vdda", [pair("xpcp", "xpcn", 1, 2)], True),
    ("switch_p", "vdda", [side_by_side("xs2bpp", "xs2tpp", "xs2tnp", "xs2bnp"),
                          side_by_side("xs1bpp", "xs1tpp", "xs1tnp", "xs1bnp"),
                          side_by_side("xfpp", "xfnp", "xfcp", "xfpu")], False),
    ("source_p", "vdda", [pair("xplp", "xpln"), pair("xplfp", "xplfn")], True),
    ("tail", "vdda", [single("xtail"), single("xtailf"),
                      pair("xbtp", "xbtn"), pair("xbtfp", "xbtfn")], True),
]
GUARDED = ("input_a", "input_b")
# rows whose track stacks run the other way, so each mirrored pair of nets is
# nearer the devices equally often
SWAPPED = ("sink_b", "input_b", "cascode_p_a", "switch_p")

# nets drawn as mirror images, left side first; their columns are given in
# this order, nearest the axis first
MIRRORED_NETS = [("outp", "outn"), ("foldp", "foldn"), ("gcp", "gcn"), ("srcp", "srcn"),
                 ("btp", "btn"), ("inn", "inp"), ("bdp", "bdn"), ("rtp", "rtn"), ("rbp", "rbn")]
# The input columns keep the boost diode column between them and the output
# columns, and each sits on the side of the other output. Because the outputs
# are not reset, a summing node keeps the charge of any capacitance straight to
# an output from the previous sample. An input column beside its own output's
# column took 0.55 fF from it, and the stage kept 0.05% of each sample in the next.
CROSSED_COLUMNS = [("inn", "inp")]


class Row:
    def __init__(self, name, supply, blocks, dummies):
        self.name = name
        self.supply = supply
        self.units = assemble(blocks, supply, dummies)
        self.kind = self.units[0].kind
        total = sum(unit.width for unit in self.units) + UNIT_GAP * (len(self.units) - 1)
        x = -total / 2
        for unit in self.units:
            unit.x = x
            x += unit.width + UNIT_GAP
        self.x0, self.x1 = -total / 2, total / 2
        self.height = max(unit.finger for unit in self.units)

        below, above = [], []
        for unit in self.units:
            for _, role in unit.columns():
                net = unit.nets[role]
                if net == supply:
                    continue
                (below if role == "s" else above).append(net)
            if unit.nets["g"] != supply:
                above.insert(0, unit.nets["g"])
        swap = name in SWAPPED
        self.below = order_nets(below, swap)
        self.above = order_nets(above, swap)

    def place(self, y):
        self.strip_y0 = y
        bottom_track = y + STRIP_WIDTH + 0.45 + (len(self.below) - 1) * TRACK_PITCH
        self.device_y = max(bottom_track + 0.9, y + STRIP_WIDTH + 1.0)
        self.tracks = {}
        for k, net in enumerate(self.below):
            if net is None:
                continue
            self.tracks.setdefault(net, []).append(self.device_y - 0.9 - k * TRACK_PITCH)
        first_above = self.device_y + self.height + 1.1
        for k, net in enumerate(self.above):
            if net is None:
                continue
            self.tracks.setdefault(net, []).append(first_above + k * TRACK_PITCH)
        self.top = first_above + (len(self.above) - 1) * TRACK_PITCH + 0.6
        return self.top


def order_nets(nets, swap=False):
    ordered = []
    for net in nets:
        if net not in ordered:
            ordered.append(net)
    # mirrored nets go to opposite ends of the stack, never side by side,
    # because the coupling between them loads each half with twice its value
    partner = {}
    for left, right in MIRRORED_NETS:
        partner[left], partner[right] = right, left
    lefts = [net for net in ordered if net in partner and net in dict(MIRRORED_NETS)]
    rights = [partner[net] for net in lefts if partner[net] in ordered]
    rights += [net for net in ordered if net in partner and net not in lefts and net not in rights]
    neutral = [net for net in ordered if net not in partner]
    if lefts and rights and not neutral:
        neutral = [None]
    if swap:
        lefts, rights = rights, lefts
    return lefts + neutral + rights[::-1]


rows = [Row(*spec) for spec in ROWS]
y = 0.0
guard_top = None
for index, row in enumerate(rows):
    if index and row.kind != rows[index - 1].kind:
        y += 2.0
    y = row.place(y) + 0.3
    if row.name == GUARDED[-1]:
        # the next row's tap strip closes the ring
        guard_top = y = y + 0.2
if guard_top == y:
    y += STRIP_WIDTH
y += 1.5


# capacitors, symmetric about the axis

CAP_GAP = 3.0
inner = DEVICES["xccp"]["w"]
outer = DEVICES["xcrp"]["w"]
cap_y0 = y + 2.5
cap_x = {"xccp": (-CAP_GAP / 2 - inner, -CAP_GAP / 2), "xccn": (CAP_GAP / 2, CAP_GAP / 2 + inner),
         "xcrp": (-1.5 * CAP_GAP - inner - outer, -1.5 * CAP_GAP - inner),
         "xcrn": (1.5 * CAP_GAP + inner, 1.5 * CAP_GAP + inner + outer)}


# vertical metal3 columns, one or more per net

columns = {}


def add_column(net, x):
    columns.setdefault(net, []).append(x)


for name, (x0, x1) in cap_x.items():
    device = DEVICES[name]
    inward = x1 if x0 < 0 else x0
    outward = x0 if x0 < 0 else x1
    add_column(device["bottom"], inward + (-2.0 if x0 < 0 else 2.0))
    add_column(device["top"], outward + (2.0 if x0 < 0 else -2.0))

track_count = {}
for row in rows:
    for net, ys in row.tracks.items():
        track_count[net] = track_count.get(net, 0) + len(ys)
needs_column = [net for net in track_count
                if (track_count[net] > 1 or net in PORTS) and net not in columns and net not in ("vdda", "vss")]
needs_column += [net for net in PORTS if net not in track_count and net not in columns and net not in ("vdda", "vss")]

taken = [x for xs in columns.values() for x in xs]
free = sorted({round(s * (0.7 + COLUMN_PITCH * k), 3) for k in range(60) for s in (-1, 1)}, key=abs)
free = [x for x in free if all(abs(x - other) >= COLUMN_PITCH - 0.01 for other in taken)]


def take(x):
    free.remove(x)


for left, right in MIRRORED_NETS:
    if (left, right) in CROSSED_COLUMNS:
        left, right = right, left
    if left in needs_column and left not in columns:
        x = next(x for x in free if x < 0 and -x in free)
        add_column(left, x)
        add_column(right, -x)
        take(x)
        take(-x)
for net in needs_column:
    if net not in columns:
        x = free[0]
        add_column(net, x)
        take(x)

# each supply runs just outside its own rows; vdda may cross the nmos rows in metal3
column_reach = max(abs(x) for xs in columns.values() for x in xs) + 1.0


def outside(kind):
    return max([column_reach] + [max(abs(row.x0), abs(row.x1)) for row in rows if row.kind == kind])


guarded = [row for row in rows if row.name in GUARDED]
ring_x = max(max(abs(row.x0), abs(row.x1)) for row in guarded) + 1.5
supply_x = {"vss": outside("nmos") + 2.0, "vdda": max(outside("pmos"), ring_x + 0.5) + 2.0}
if abs(supply_x["vdda"] - supply_x["vss"]) < SUPPLY_WIDTH + 1.0:
    supply_x["vdda"] = supply_x["vss"] + SUPPLY_WIDTH + 1.0


# devices, gates, source and drain risers

def draw_unit(unit, row):
    base = row.device_y
    unit.place(base)
    w = unit.finger
    strap_y0, strap_y1 = base + w + 0.10, base + w + 0.56
    contact_y = base + w + 0.37
    sources = [x for x, role in unit.columns() if role == "s"]
    gate_x0 = min(min(sources) - 0.18, min(g[0] for g in unit.gates()))
    gate_x1 = max(max(sources) + 0.18, max(g[1] for g in unit.gates()))
    box("GatPoly", gate_x0, strap_y0, gate_x1, strap_y1)
    for x in sources:
        square("Cont", x, contact_y, 0.16)
        box("Metal1", x - 0.13, contact_y - 0.18, x + 0.13, contact_y + 0.18)
        if unit.nets["g"] == row.supply == unit.nets["s"]:
            # gate on its own source, as a dummy's or a device tied off
            box("Metal1", x - 0.08, base + w - 0.1, x + 0.08, contact_y)
        else:
            riser(x, contact_y, row.tracks[unit.nets["g"]][-1])
    for x, role in unit.columns():
        net = unit.nets[role]
        if net == row.supply:
            box("Metal1", x - 0.08, row.strip_y0 + 0.5, x + 0.08, base + 0.1)
        elif role == "s":
            riser(x, base + 0.1, row.tracks[net][0])
        else:
            riser(x, base + w - 0.1, row.tracks[net][-1])


def riser(x, y_from, y_to):
    box("Metal1", x - 0.08, y_from, x + 0.08, y_to)
    via1(x, y_to)


def risers(row, net):
    """x of every riser of net in the row: its source and drain columns, and a gate's contacts."""
    found = []
    for unit in row.units:
        if unit.dummy:
            continue
        found += [x for x, role in unit.columns() if unit.nets[role] == net]
        if unit.nets["g"] == net:
            found += [x for x, role in unit.columns() if role == "s"]
    return found


def track_extent(row, net):
    # a signal track runs only between its own risers and columns, because each
    # extra micron on the folding nodes lowers the ota's second pole
    if net in supply_x:
        xs = [row.x0 - 0.3, row.x1 + 0.3, -supply_x[net] - SUPPLY_WIDTH / 2, supply_x[net] + SUPPLY_WIDTH / 2]
    else:
        ends = risers(row, net) + columns.get(net, [])
        xs = [x - 0.3 for x in ends] + [x + 0.3 for x in ends]
    return min(xs), max(xs)


def strip(x0, y0, x1, y1, kind):
    cell = pcell("ptap1" if kind == "nmos" else "ntap1", w=um(x1 - x0), l=um(y1 - y0))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(x0, y0)))


def supply_stack(x, y0, y1):
    x0, x1 = x - SUPPLY_WIDTH / 2 + 0.1, x + SUPPLY_WIDTH / 2 - 0.1
    box("Metal2", x0, y0, x1, y1)
    via_array("Via1", x0, y0, x1, y1, VIA, 0.29, 0.06)
    via_array("Via2", x0, y0, x1, y1, VIA, 0.29, 0.06)


column_span = {}


def reach(net, y):
    low, high = column_span.get(net, (y, y))
    column_span[net] = (min(low, y), max(high, y))


for row in rows:
    for unit in row.units:
        draw_unit(unit, row)
    if row.kind == "pmos":
        # one implant over the row, because the gaps between units are narrower than pSD.b
        box("pSD", row.x0 - 0.18, row.device_y - 0.3, row.x1 + 0.18, row.device_y + row.height + 0.3)
    for net, ys in row.tracks.items():
        x0, x1 = track_extent(row, net)
        for y in ys:
            box("Metal2", x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
            for x in columns.get(net, []):
                via2(x, y)
            if net in supply_x:
                for x in (-supply_x[net], supply_x[net]):
                    box("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            reach(net, y)
    x_out = supply_x[row.supply] + SUPPLY_WIDTH / 2 + 0.2
    strip(-x_out, row.strip_y0, x_out, row.strip_y0 + STRIP_WIDTH, row.kind)
    for x in (-supply_x[row.supply], supply_x[row.supply]):
        supply_stack(x, row.strip_y0 + 0.15, row.strip_y0 + STRIP_WIDTH - 0.15)
    reach(row.supply, row.strip_y0)
    reach(row.supply, row.strip_y0 + STRIP_WIDTH)


# guard ring around the input pair

x_out = supply_x["vdda"] + SUPPLY_WIDTH / 2 + 0.2
if rows[-1].name == GUARDED[-1]:
    strip(-x_out, guard_top, x_out, guard_top + STRIP_WIDTH, "pmos")
    for x in (-supply_x["vdda"], supply_x["vdda"]):
        supply_stack(x, guard_top + 0.15, guard_top + STRIP_WIDTH - 0.15)
for sign in (-1, 1):
    for lower, upper in zip([row.strip_y0 for row in guarded], [row.strip_y0 for row in guarded[1:]] + [guard_top]):
        x = sign * ring_x
        # held back from the strips so that the contact arrays keep Cnt.b
        strip(x - STRIP_WIDTH / 2, lower + STRIP_WIDTH + 0.2, x + STRIP_WIDTH / 2, upper - 0.2, "pmos")
        box("Activ", x - STRIP_WIDTH / 2, lower + 0.5, x + STRIP_WIDTH / 2, upper + 0.5)
        box("Metal1", x - 0.42, lower + 0.5, x + 0.42, upper + 0.5)
reach("vdda", guard_top + STRIP_WIDTH)


# wells

pmos_rows = [row for row in rows if row.kind == "pmos"]
well_x = x_out + 0.6
box("NWell", -well_x, pmos_rows[0].strip_y0 - 0.6, well_x, max(pmos_rows[-1].top, guard_top + STRIP_WIDTH) + 0.6)


# capacitors with their top and bottom plate stacks

def stack_down(x, y):
    square("Via4", x, y, VIA)
    square("Metal4", x, y, 0.5)
    square("Via3", x, y, VIA)
    square("Metal3", x, y, 0.5)


for name, (x0, x1) in cap_x.items():
    device = DEVICES[name]
    height = device["l"]
    cell = pcell("cmim", w=um(device["w"]), l=um(height))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(x0, cap_y0)))
    inward = x1 if x0 < 0 else x0
    bottom_x = min(columns[device["bottom"]], key=lambda x: abs(x - inward))
    top_x = columns[device["top"]][0]
    bottom_y = cap_y0 - 0.6 - 1.2
    box("Metal5", bottom_x - 0.5, bottom_y - 0.5, bottom_x + 0.5, cap_y0 - 0.5)
    stack_down(bottom_x, bottom_y)
    reach(device["bottom"], bottom_y)
    top_y = cap_y0 + height + 0.6 + 1.6
    box("TopMetal1", top_x - 0.9, cap_y0 + height - 1.0, top_x + 0.9, top_y + 0.9)
    square("TopVia1", top_x, top_y, 0.42)
    square("Metal5", top_x, top_y, 1.0)
    stack_down(top_x, top_y)
    reach(device["top"], top_y)


# columns and port labels

for net, xs in columns.items():
    low, high = column_span[net]
    if high - low < 2.0:
        column_span[net] = low, high = low, low + 2.0
    for x in xs:
        box("Metal3", x - COLUMN_WIDTH / 2, low - 0.25, x + COLUMN_WIDTH / 2, high + 0.25)
for net, x in supply_x.items():
    low, high = column_span[net]
    for sign in (-1, 1):
        box("Metal3", sign * x - SUPPLY_WIDTH / 2, low - 0.5, sign * x + SUPPLY_WIDTH / 2, high + 0.5)

for net in PORTS:
    if net in supply_x:
        x, (low, high) = -supply_x[net], column_span[net]
        width = SUPPLY_WIDTH
    else:
        x, (low, high) = columns[net][0], column_span[net]
        width = COLUMN_WIDTH
    middle = (low + high) / 2
    box("Metal3.pin", x - width / 2, middle - 0.5, x + width / 2, middle + 0.5)
    top.shapes(layer["Metal3.pin"]).insert(db.DText(net, db.DTrans(x, middle)))

os.makedirs(os.path.join(ROOT, "build/gds"), exist_ok=True)
layout.write(os.path.join(ROOT, "build/gds/ota_core.gds"))
print(f"ota_core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
