import os
import sys

import gdstk

# SIZES
# Each letter of a row is one unit of two fingers on a shared drain, with a
# source on either side. A device is therefore 2 x units x finger wide, and
# every letter of a group has the group's finger and length (um). Units whose
# sources differ are drawn as separate actives. Dummy fingers close both ends.
GROUPS = {
    "sink": dict(finger=12.5, length=8.0, dummies=1, devices={"F": "XMNF", "D": "XMND"},
                 rows=["FDFDF", "DFDFD", "FDFDF", "DFDFD"]),
    "pair": dict(finger=4.0, length=4.0, dummies=1, devices={"A": "XM1", "B": "XM2"},
                 rows=["AB", "BA"]),
    "nbias": dict(finger=0.9, length=2.0, dummies=1, devices={"B": "XMNB", "T": "XMT", "C": "XMNCS"},
                  rows=["BTBCTBBTCBTB", "TBCBTCTBCBT"]),
    "nmirror": dict(finger=0.9, length=4.0, dummies=1, devices={"D": "XMN3", "O": "XMNO"},
                    rows=["DOOOD"]),
    "ncascode": dict(finger=6.0, length=0.5, dummies=0, devices={"C": "XMNC", "R": "XMNDC"},
                     rows=["CCRR"]),
    "nbias_cascode": dict(finger=2.0, length=0.5, dummies=0, devices={"C": "XMNBC"}, rows=["C"]),
    "ncascode_diode": dict(finger=0.4, length=2.0, dummies=0, devices={"C": "XMNCB"}, rows=["C"]),
    "nswitch": dict(finger=0.5, length=0.45, dummies=0,
                    devices={"I": "XMSN", "D": "XMS3", "F": "XMSF", "C": "XMSN2"}, rows=["IDFC"]),
    "source": dict(finger=10.0, length=3.5, dummies=1, devices={"F": "XMPF", "R": "XMPR"},
                   rows=["FRFRFRFRFR", "RFRFRFRFRF"]),
    "load": dict(finger=2.0, length=2.0, dummies=1,
                 devices={"1": "XMP1", "2": "XMP2", "3": "XMP3", "O": "XMPO"}, rows=["123OOO321"]),
    "pbias": dict(finger=4.0, length=1.0, dummies=1, devices={"B": "XMPB", "C": "XMPCS"}, rows=["BCB"]),
    "pcascode": dict(finger=6.0, length=0.5, dummies=0, devices={"C": "XMPC", "R": "XMPRC"},
                     rows=["CCCCRRRR"]),
    "load_cascode": dict(finger=5.0, length=0.5, dummies=0,
                         devices={"1": "XMP1C", "2": "XMP2C", "3": "XMP3C", "B": "XMPBC"}, rows=["123B"]),
    "pcascode_diode": dict(finger=2.0, length=2.0, dummies=0, devices={"C": "XMPCB"}, rows=["C"]),
    "pswitch": dict(finger=0.5, length=0.45, dummies=0,
                    devices={"1": "XMS1", "2": "XMS2", "U": "XMPU", "P": "XMSP"}, rows=["12UUPP"]),
}

# Resistors stand upright in one row, each letter a unit of the group's kind,
# width and length (um) in parallel with the device's other units. Dummy units
# at both ends have both heads on GND.
RESISTORS = {
    "degeneration": dict(kind="rppd", width=2.0, length=114.0, dummies=1, devices={"F": "XRNF", "D": "XRND"},
                         row="FDDF"),
    "cascode_bias": dict(kind="rppd", width=0.5, length=80.0, dummies=0, devices={"C": "XRCB"}, row="C"),
    "filter": dict(kind="rhigh", width=0.5, length=92.0, dummies=0, devices={"1": "XRF1", "2": "XRF2"}, row="12"),
}

# Compensation units (side in um), top row first
CAPACITORS = dict(side=8.46, devices={"N": "XCC1", "P": "XCC2"},
                  rows=["NNNNNNN", "NNNNPPP", "PPPPPPP"])

# The cascode filter's capacitor, its top plate on the filter node
FILTER_CAPACITOR = "XCF"

# Floor rows from the bottom, each a list of (group, row of the group) from the left
FLOOR = [
    [("sink", 0)], [("sink", 1)], [("sink", 2)], [("sink", 3)],
    [("nbias", 0), ("pair", 0)],
    [("nbias", 1), ("pair", 1)],
    [("nmirror", 0), ("ncascode", 0), ("nbias_cascode", 0), ("ncascode_diode", 0), ("nswitch", 0)],
    [("source", 0)], [("source", 1)],
    [("load", 0), ("pbias", 0), ("pcascode_diode", 0), ("pswitch", 0), ("pcascode", 0),
     ("load_cascode", 0)],
]

# Channel buses from the left, and the pins that leave theirs at the bottom edge
BUSES = ["GND", "VIN", "TAIL", "NB", "PB", "VCN", "VCP", "D1", "D2", "D3", "P1", "P2", "P3",
         "NF", "ND", "SF", "SD", "NCB", "PR", "VCPM", "VCPF", "IEN", "IEP", "ENA", "ENB", "INP", "INN", "GATE", "CBP", "CBN"]
PINS = ["INP", "INN", "IEN", "IEP", "ENA", "ENB"]
SUPPLIES = ["GND", "VIN"]

# Nets whose row tracks run between the device and the supply's track. D3 has
# no current for about 0.5 us at start-up, and 16 fF to the CBN track and 11 fF
# to the VCN track beside it took it 70 mV below GND when both fell.
SHIELDED = ["D3"]

SCHEMATIC = ["ip/ldo_ea.sp", "ip/ldo_hcc.sp"]
OUTPUT = "build/gds/ldo_core.gds"

# LAYERS
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPMETAL1, TOPVIA1, NWELL, THICKOX = (126, 0), (125, 0), (31, 0), (44, 0)
PIN, LABEL = 2, 25

# PITCHES AND WIDTHS
TRACK = 0.6          # M2 tracks of a row
WIRE = 0.3
TAP_WIRE = 0.38
BUS_WIRE = 0.4       # M3 buses of the channel
BUS_SPACE = 0.5
SUPPLY_BUS = 2.0
STRAP = 2.0          # VIN and GND straps on M2
ROW_GAP = 1.2
SEGMENT_GAP = 1.2
CAP_GAP = 1.2        # between the Metal5 rings of two units
RESISTOR_SPACE = 1.0  # between two bodies of a group
GROUP_SPACE = 2.0     # between groups and to the taps
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.devices = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, metal, name, x0, y0, x1, y1):
        self.rect((metal[0], PIN), x0, y0, x1, y1)
        self.top.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=metal[0], texttype=LABEL))

    def place(self, device, x, y):
        self.top.add(gdstk.Reference(device.cell, (snap(x), snap(y))))


# KIT DEVICES
def kit():
    base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    if base not in sys.path:
        sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api/source/python")]
    import klayout.db
    import sg13g2_pycell_lib  # noqa: F401
    return klayout.db


class Device:
    """A kit PCell made on its own and flattened into a cell of our own name."""

    def __init__(self, layout, kind, name, params):
        kdb = kit()
        pcells = kdb.Layout()
        variant = pcells.create_cell(kind, "SG13_dev", params)
        holder = pcells.create_cell(name)
        holder.insert(kdb.CellInstArray(variant.cell_index(), kdb.Trans()))
        holder.flatten(True)
        self.cell = layout.library.new_cell(name)
        self.boxes = {}
        for index in pcells.layer_indexes():
            info = pcells.get_info(index)
            # The PCell's pins and texts are dropped, so that only the top cell's labels name nets
            if info.datatype != 0 or info.layer == 63:
                continue
            for shape in holder.shapes(index).each():
                if shape.is_text():
                    continue
                points = [(point.x / 1000, point.y / 1000) for point in shape.polygon.each_point_hull()]
                self.cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                if shape.is_box():
                    box = shape.box
                    self.boxes.setdefault((info.layer, info.datatype), []).append(
                        (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))


def device(layout, kind, params):
    name = kind + "_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
    if name not in layout.devices:
        layout.devices[name] = Device(layout, kind, name, params)
    return layout.devices[name]


# SCHEMATIC
def microns(text):
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


def schematic(paths):
    """Instances by name, as (nets, model, parameters)."""
    found = {}
    for path in paths:
        for line in open(path):
            words = line.split(";")[0].split()
            if not words or words[0][0] not in "Xx":
                continue
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=") for word in words[1:] if "=" in word)
            found[words[0]] = (nets[:-1], nets[-1], params)
    return found


def check(instances):
    errors = []
    for name, group in GROUPS.items():
        for letter, instance in group["devices"].items():
            (drain, gate, source, bulk), model, params = instances[instance]
            fingers = 2 * sum(row.count(letter) for row in group["rows"])
            width = group["finger"] * fingers
            if abs(width - microns(params["w"])) > 1e-6:
                errors.append(f"{instance} is {width} um wide in {name}")
            if abs(group["length"] - microns(params["l"])) > 1e-6:
                errors.append(f"{instance} is not {group['length']} um long")
            if int(params.get("ng", 1)) != fingers:
                errors.append(f"{instance} has ng={params.get('ng', 1)} but {fingers} fingers are drawn")
            if bulk != ("VIN" if model.endswith("pmos") else "GND"):
                errors.append(f"{instance} has its bulk on {bulk}")
    for name, group in RESISTORS.items():
        for letter, instance in group["devices"].items():
            (plus, minus, bulk), model, params = instances[instance]
            width = group["width"] * group["row"].count(letter)
            if model != group["kind"] or bulk != "GND":
                errors.append(f"{instance} is not an {group['kind']} on GND")
            if abs(width - microns(params["w"])) > 1e-6:
                errors.append(f"{instance} is {width} um wide in {name}")
            if abs(group["length"] - microns(params["l"])) > 1e-6:
                errors.append(f"{instance} is not {group['length']} um long")
            if int(params.get("b", 0)) != 0:
                errors.append(f"{instance} is bent in the schematic but drawn straight")
    drawn = {name for group in [*GROUPS.values(), *RESISTORS.values()] for name in group["devices"].values()}
    drawn |= {name for name in instances if name.split("_")[0] in CAPACITORS["devices"].values()}
    drawn.add(FILTER_CAPACITOR)
    missing = set(instances) - drawn
    if missing:
        errors.append(f"not placed: {sorted(missing)}")
    assert not errors, "; ".join(errors)


# ROWS OF TRANSISTORS
class Segment:
    """Units on one source in a single multi-finger PCell, wired finger by finger."""

    def __init__(self, layout, instances, group, units, left_dummies, right_dummies):
        nets = {letter: instances[name][0] for letter, name in group["devices"].items()}
        model = instances[group["devices"][units[0]]][1]
        self.pmos = model.endswith("pmos")
        self.source = nets[units[0]][2]
        self.dummies = (left_dummies, right_dummies)
        # a dummy has its gate, drain and source on the row's source, so that LVS drops it
        self.gates = [self.source] * left_dummies
        self.diffusions = [self.source] * (left_dummies + 1)
        for letter in units:
            drain, gate, source, _ = nets[letter]
            self.gates += [gate, gate]
            self.diffusions += [drain, source]
        self.gates += [self.source] * right_dummies
        self.diffusions += [self.source] * right_dummies
        fingers = len(self.gates)
        self.height = group["finger"]
        self.device = device(layout, "pmosHV" if self.pmos else "nmosHV",
                             {"w": f"{fingers * group['finger']:.3f}u", "l": f"{group['length']:.3f}u", "ng": fingers})
        boxes = self.device.boxes
        self.strips = sorted((x0, x1) for x0, y0, x1, y1 in boxes[METAL1])
        self.polys = sorted((x0, x1) for x0, y0, x1, y1 in boxes[GATPOLY])
        activ = max(boxes[ACTIV], key=lambda box: box[2] - box[0])
        self.width = activ[2] - activ[0]
        assert len(self.strips) == fingers + 1 and len(self.polys) == fingers

    def contacts(self):
        """Finger spans that share one gate contact: each dummy alone, each unit as a pair."""
        left, right = self.dummies
        fingers = len(self.gates)
        spans = [(index, index) for index in range(left)]
        spans += [(first, first + 1) for first in range(left, fingers - right, 2)]
        return spans + [(index, index) for index in range(fingers - right, fingers)]


def segments_of(layout, instances, name, index):
    group = GROUPS[name]
    units = group["rows"][index]
    sources = [instances[group["devices"][letter]][0][2] for letter in units]
    runs, start = [], 0
    for end in range(1, len(units) + 1):
        if end == len(units) or sources[end] != sources[start]:
            runs.append(units[start:end])
            start = end
    dummies = group["dummies"]
    return [Segment(layout, instances, group, run, dummies * (number == 0), dummies * (number == len(runs) - 1))
            for number, run in enumerate(runs)]


def via1(layout, x, y):
    layout.rect(METAL1, x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    layout.square(VIA1, x, y, 0.19)


def gate_contact(layout, left, right, active, track):
    """Poly joining the fingers below the active, one contact, and Metal1 down to the gate track."""
    centre = (left + right) / 2
    layout.rect(GATPOLY, left, active - 0.55, right, active - 0.15)
    layout.square(CONT, centre, active - 0.39, 0.16)
    layout.rect(METAL1, centre - 0.13, track, centre + 0.13, active - 0.26)
    via1(layout, centre, track)
    return centre


def shielded(nets, supply):
    """Tracks in order from the active, a shielded net first with the row's supply beside it."""
    for net in SHIELDED:
        if net in nets:
            first = [net] + [supply] * (supply in nets)
            return first + [other for other in nets if other not in first]
    return nets


def draw_row(layout, instances, y, row, left):
    """One floor row with its tap at y. Returns its extent and its M2 tracks."""
    segments = [segment for name, index in row for segment in segments_of(layout, instances, name, index)]
    pmos = {segment.pmos for segment in segments}
    assert len(pmos) == 1, "a floor row is all NMOS or all PMOS"
    pmos = pmos.pop()
    supply = "VIN" if pmos else "GND"
    below = shielded(list(dict.fromkeys(net for segment in segments for net in segment.gates)), supply)
    above = shielded(list(dict.fromkeys(net for segment in segments for net in segment.diffusions)), supply)

    tap_height = 1.0 if pmos else 0.78
    tap_track = y + tap_height / 2
    active = y + tap_height + 2.1 + (len(below) - 1) * TRACK
    gate_track = {net: active - 1.1 - index * TRACK for index, net in enumerate(below)}
    top_active = active + max(segment.height for segment in segments)
    diffusion_track = {net: top_active + 0.7 + index * TRACK for index, net in enumerate(above)}

    starts = {}
    x = left
    for segment in segments:
        layout.place(segment.device, x, active)
        for (x0, x1), net in zip(segment.strips, segment.diffusions):
            centre, track = x + (x0 + x1) / 2, diffusion_track[net]
            layout.rect(METAL1, x + x0, active + segment.height - 0.1, x + x1, track)
            via1(layout, centre, track)
            starts[track] = min(starts.get(track, centre), centre)
        for first, last in segment.contacts():
            track = gate_track[segment.gates[first]]
            centre = gate_contact(layout, x + segment.polys[first][0], x + segment.polys[last][1], active, track)
            starts[track] = min(starts.get(track, centre), centre)
        x += segment.width + SEGMENT_GAP
    right = x - SEGMENT_GAP

    # tap
    bulk = "VIN" if pmos else "GND"
    tap = device(layout, "ntap1" if pmos else "ptap1", {"w": f"{right - left:.3f}u", "l": f"{tap_height:.3f}u"})
    layout.place(tap, left, y)
    for index in range(int((right - left - 1.0) / 2.0) + 1):
        layout.square(VIA1, left + 0.6 + index * 2.0, tap_track, 0.19)
    starts[tap_track] = left + 0.6

    tracks = [(net, track, WIRE) for net, track in [*gate_track.items(), *diffusion_track.items()]]
    tracks.append((bulk, tap_track, TAP_WIRE))
    return dict(pmos=pmos, bottom=y, top_active=top_active, top=max(diffusion_track.values()) + 0.6,
                right=right, tracks=[(net, track, width, starts[track]) for net, track, width in tracks])


# CHANNEL
def via2(layout, x, y, count=1):
    for index in range(count):
        layout.square(VIA2, x + (index - (count - 1) / 2) * 0.45, y, 0.19)


def via_stack(layout, x, y):
    """Metal5 down to Metal3."""
    layout.square(VIA4, x, y, 0.19)
    layout.square(METAL4, x, y, 0.5)
    layout.square(VIA3, x, y, 0.19)


# CAPACITORS
def draw_capacitors(layout, instances, left, bottom, buses, spans):
    side = CAPACITORS["side"]
    rows = CAPACITORS["rows"]
    units = {letter: [name for name in instances if name.split("_")[0] == prefix]
             for letter, prefix in CAPACITORS["devices"].items()}
    for letter, names in units.items():
        assert len(names) == sum(row.count(letter) for row in rows), f"{len(names)} units of {letter} in the schematic"
        for name in names:
            params = instances[name][2]
            assert abs(microns(params["w"]) - side) < 1e-6 and abs(microns(params["l"]) - side) < 1e-6, name
    bottom_plates = {letter: instances[names[0]][0][1] for letter, names in units.items()}
    unit = device(layout, "cmim", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"})
    inset = unit.boxes[TOPMETAL1][0][0]
    ring = -unit.boxes[METAL5][0][0]
    pitch = side + 2 * ring + CAP_GAP
    middle = side / 2

    grid = {}
    for row_index, row in enumerate(rows):
        for column, letter in enumerate(row):
            x, y = left + ring + column * pitch, bottom + ring + (len(rows) - 1 - row_index) * pitch
            layout.place(unit, x, y)
            grid[row_index, column] = (letter, x, y)

    # top plates all join, bottom plates only their own net's
    for (row_index, column), (letter, x, y) in grid.items():
        if (row_index, column + 1) in grid:
            other, next_x, _ = grid[row_index, column + 1]
            layout.rect(TOPMETAL1, x + side - inset, y + middle - 1.0, next_x + inset, y + middle + 1.0)
            if other == letter:
                layout.rect(METAL5, x + side, y + middle - 1.0, next_x, y + middle + 1.0)
        if (row_index + 1, column) in grid:
            other, _, lower_y = grid[row_index + 1, column]
            layout.rect(TOPMETAL1, x + middle - 1.0, lower_y + side - inset, x + middle + 1.0, y + inset)
            if other == letter:
                layout.rect(METAL5, x + middle - 1.0, lower_y + side, x + middle + 1.0, y)

    # bottom plates to the channel from the left column
    wired = set()
    for row_index in range(len(rows)):
        letter, x, y = grid[row_index, 0]
        if letter in wired:
            continue
        wired.add(letter)
        net = bottom_plates[letter]
        layout.rect(METAL5, buses[net] - 0.5, y + middle - 1.0, x, y + middle + 1.0)
        for offset in (-0.5, 0.0, 0.5):
            via_stack(layout, buses[net], y + middle + offset)
            spans[net].append(y + middle + offset)

    # top plates to VOUT on the right edge
    letter, x, y = grid[len(rows) - 1, len(rows[-1]) - 1]
    edge = x + side + ring + 3.0
    layout.rect(TOPMETAL1, x + side - inset, y + middle - 1.0, edge, y + middle + 1.0)
    layout.pin(TOPMETAL1, "VOUT", edge - 2.0, y + middle - 1.0, edge, y + middle + 1.0)
    return edge, bottom + len(rows) * pitch


def draw_filter_capacitor(layout, instances, left, bottom, buses, spans):
    """One plate pair, the bottom plate on its net's bus by Metal5, the top plate by TopMetal1."""
    (top_net, bottom_net), model, params = instances[FILTER_CAPACITOR]
    assert model == "cap_cmim", FILTER_CAPACITOR
    side = microns(params["w"])
    unit = device(layout, "cmim", {"w": f"{side:.3f}u", "l": f"{microns(params['l']):.3f}u"})
    inset = unit.boxes[TOPMETAL1][0][0]
    ring = -unit.boxes[METAL5][0][0]
    x, y = left + ring, bottom + ring
    layout.place(unit, x, y)
    lower, upper = y + side / 4, y + 3 * side / 4

    layout.rect(METAL5, buses[bottom_net] - 0.5, lower - 1.0, x, lower + 1.0)
    for offset in (-0.5, 0.0, 0.5):
        via_stack(layout, buses[bottom_net], lower + offset)
        spans[bottom_net].append(lower + offset)

    # TopVia1 lands on a Metal5 pad over the bus, clear of the bottom plate's strap
    bus = buses[top_net]
    layout.rect(TOPMETAL1, bus - 1.0, upper - 1.0, x + inset + 2.0, upper + 1.0)
    layout.square(METAL5, bus, upper, 1.0)
    layout.square(TOPVIA1, bus, upper, 0.42)
    via_stack(layout, bus, upper)
    spans[top_net].append(upper)
    return x + side + ring, y + microns(params["l"]) + ring + CAP_GAP


# RESISTORS
def via3(layout, x, y, count=1):
    for index in range(count):
        layout.square(VIA3, x + (index - (count - 1) / 2) * 0.45, y, 0.19)


def head_vias(layout, x0, x1, y):
    """Via1 along a resistor head, with Metal2 over the head."""
    count = max(1, int((x1 - x0 + 0.12) / 0.41))
    centre = (x0 + x1) / 2
    layout.rect(METAL2, x0, y - 0.15, x1, y + 0.15)
    for index in range(count):
        layout.square(VIA1, centre + (index - (count - 1) / 2) * 0.41, y, 0.19)


def draw_resistors(layout, instances, left, bottom, buses, spans):
    """Upright units between two substrate taps. Each net leaves on Metal4."""
    stripes, x = [], left + 1.0 + GROUP_SPACE
    for group in RESISTORS.values():
        dummies = [None] * group["dummies"]
        for letter in dummies + list(group["row"]) + dummies:
            instance = group["devices"][letter] if letter else None
            unit = device(layout, group["kind"], {"w": f"{group['width']:.3f}u", "l": f"{group['length']:.3f}u"})
            stripes.append((instance, unit, x))
            x += group["width"] + RESISTOR_SPACE
        x += GROUP_SPACE - RESISTOR_SPACE
    taps = [left, x]

    # tracks, signal ends below and GND ends above, where every device has its own
    lower = list(dict.fromkeys(instances[name][0][0] for name, _, _ in stripes if name))
    upper = list(dict.fromkeys(name for name, _, _ in stripes if name)) + ["ties"]
    lower_track = {net: bottom + 1.0 + index * TRACK for index, net in enumerate(lower)}
    body = max(lower_track.values()) + 1.2
    length = max(group["length"] for group in RESISTORS.values())
    upper_track = {key: body + length + 1.2 + index * TRACK for index, key in enumerate(upper)}
    ends = {}

    def riser(x, start, track, width, key, net):
        layout.rect(METAL2, x - width / 2, min(start, track) - 0.25, x + width / 2, max(start, track) + 0.25)
        via2(layout, x, track)
        layout.square(METAL3, x, track, 0.5)
        via3(layout, x, track)
        ends[key] = (net, track, max(ends.get(key, (net, track, x))[2], x))

    for instance, unit, x in stripes:
        layout.place(unit, x, body)
        low, high = sorted(unit.boxes[METAL1], key=lambda box: box[1])
        centre = x + (low[0] + low[2]) / 2
        width = min(0.5, low[2] - low[0] - 0.16)
        low_y, high_y = body + (low[1] + low[3]) / 2, body + (high[1] + high[3]) / 2
        head_vias(layout, x + low[0], x + low[2], low_y)
        head_vias(layout, x + high[0], x + high[2], high_y)
        if instance is None:
            riser(centre, low_y, upper_track["ties"], width, "ties", "GND")
            continue
        signal, ground = instances[instance][0][:2]
        riser(centre, low_y, lower_track[signal], width, signal, signal)
        riser(centre, high_y, upper_track[instance], width, instance, ground)

    # substrate taps on both sides
    tap_bottom, tap_top = body - 1.0, body + length + 1.0
    tap = device(layout, "ptap1", {"w": "1.000u", "l": f"{tap_top - tap_bottom:.3f}u"})
    for x in taps:
        layout.place(tap, x, tap_bottom)
        for index in range(int((tap_top - tap_bottom - 1.0) / 2.0) + 1):
            layout.square(VIA1, x + 0.5, tap_bottom + 0.6 + index * 2.0, 0.19)
        riser(x + 0.5, tap_bottom + 0.3, upper_track["ties"], 0.4, "ties", "GND")

    # Metal4 tracks into the channel
    for net, track, end in ends.values():
        supply = net in SUPPLIES
        layout.rect(METAL4, buses[net] - (SUPPLY_BUS / 2 if supply else 0.25), track - WIRE / 2, end + 0.25,
                    track + WIRE / 2)
        via3(layout, buses[net], track, 3 if supply else 1)
        spans[net].append(track)
    return taps[1] + 1.0, max(upper_track.values()) + 0.5


def build():
    instances = schematic(SCHEMATIC)
    check(instances)
    layout = Layout("ldo_core")

    # rows
    rows, left, y = [], 1.5, STRAP + 3.0
    for row in FLOOR:
        rows.append(draw_row(layout, instances, y, row, left))
        y = rows[-1]["top"] + ROW_GAP
    rows_top = y
    rows_right = max(row["right"] for row in rows)
    pmos_rows = [row for row in rows if row["pmos"]]
    layout.rect(NWELL, left - 0.8, pmos_rows[0]["bottom"] - 0.8, rows_right + 0.8, pmos_rows[-1]["top_active"] + 0.8)
    layout.rect(THICKOX, left - 1.0, rows[0]["bottom"] - 0.8, rows_right + 1.0, rows_top)

    # channel
    buses, x = {}, rows_right + 2.5
    for net in BUSES:
        width = SUPPLY_BUS if net in SUPPLIES else BUS_WIRE
        buses[net] = x + width / 2
        x += width + BUS_SPACE
    spans = {net: [] for net in BUSES}
    gate_exit = STRAP + 1.2
    right, caps_top = draw_capacitors(layout, instances, x + 3.0, gate_exit + 1.9, buses, spans)
    filter_right, caps_top = draw_filter_capacitor(layout, instances, x + 3.0, caps_top, buses, spans)
    right = max(right, filter_right)
    resistors_right, resistors_top = draw_resistors(layout, instances, x + 3.0, caps_top, buses, spans)
    right = max(right, resistors_right + 1.0)
    top = max(rows_top, resistors_top) + 1.0 + STRAP

    for row in rows:
        for net, track, width, start in row["tracks"]:
            supply = net in SUPPLIES
            end = buses[net] + (SUPPLY_BUS / 2 if supply else 0.25)
            layout.rect(METAL2, start - 0.25, track - width / 2, end, track + width / 2)
            via2(layout, buses[net], track, 3 if supply else 1)
            spans[net].append(track)

    # straps, GATE exit and pins
    layout.rect(METAL2, 0.0, 0.0, right, STRAP)
    layout.rect(METAL2, 0.0, top - STRAP, right, top)
    layout.pin(METAL2, "GND", 0.0, 0.0, 3.0, STRAP)
    layout.pin(METAL2, "VIN", 0.0, top - STRAP, 3.0, top)
    for offset in (0.5, 1.0, 1.5):
        via2(layout, buses["GND"], offset, 3)
        via2(layout, buses["VIN"], top - STRAP + offset, 3)
    spans["GND"].append(0.2)
    spans["VIN"].append(top - 0.2)
    layout.rect(METAL2, buses["GATE"] - 0.25, gate_exit - 0.2, right, gate_exit + 0.2)
    via2(layout, buses["GATE"], gate_exit)
    spans["GATE"].append(gate_exit)
    layout.pin(METAL2, "GATE", right - 2.0, gate_exit - 0.2, right, gate_exit + 0.2)

    for net, ys in spans.items():
        half = (SUPPLY_BUS if net in SUPPLIES else BUS_WIRE) / 2
        low = 0.0 if net in PINS else max(min(ys) - 0.3, 0.0)
        high = min(max(ys) + 0.3, top)
        layout.rect(METAL3, buses[net] - half, low, buses[net] + half, high)
        if net in PINS:
            layout.pin(METAL3, net, buses[net] - half, 0.0, buses[net] + half, 1.0)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.library.write_gds(OUTPUT)
    print(f"{OUTPUT}: {right:.1f} x {top:.1f} um")


if __name__ == "__main__":
    build()
