import os
import sys

import pya

# DEVICES
# Sizes are the schematic's (w in um for all units together). A device is drawn as `units` equal
# parallel pieces, which LVS merges back. Nets are d g s b for MOS and 1 2 b for rppd. Dummies have
# every terminal on their rail, so LVS drops them.
DEVICES = [
    # name     kind    w      l      ng  units  nets
    ("RIN",    "rppd", 2.0,   6.6,   1,  1,     "IN VSS VSS"),
    ("MN1A",   "nmos", 60.0,  0.25,  12, 2,     "S2DP D2A IN VSS"),
    ("MPD",    "pmos", 4.0,   0.5,   1,  1,     "IBP_TIA1 IBP_TIA1 VDD VDD"),
    ("RTF",    "rppd", 0.5,   96.0,  1,  1,     "IBP_TIA1 TG VSS"),
    ("CTF",    "pmos", 40.0,  25.0,  4,  4,     "VDD TG VDD VDD"),
    ("MPT",    "pmos", 480.0, 0.5,   96, 4,     "T TG VDD VDD"),
    ("MP2A",   "pmos", 200.0, 0.13,  40, 4,     "D2A IN T VDD"),
    ("MP2B",   "pmos", 200.0, 0.13,  40, 4,     "D2B F T VDD"),
    ("RA",     "rppd", 2.0,   2.25,  1,  2,     "D2A RPA VSS"),
    ("MRA",    "nmos", 240.0, 0.25,  48, 2,     "RPA RPA VSS VSS"),
    ("RB",     "rppd", 2.0,   2.25,  1,  2,     "D2B RPB VSS"),
    ("MRB",    "nmos", 240.0, 0.25,  48, 2,     "RPB RPB VSS VSS"),
    ("MN1B",   "nmos", 140.0, 0.25,  28, 2,     "S2DN D2B F VSS"),
    ("MF",     "nmos", 140.0, 0.25,  28, 2,     "VDD D2A F VSS"),
    ("RF",     "rppd", 4.0,   4.5,   1,  1,     "F VSS VSS"),
    ("RLP",    "rppd", 4.0,   7.7,   1,  2,     "S2DP VDD VSS"),
    ("RLN",    "rppd", 4.0,   7.7,   1,  2,     "S2DN VDD VSS"),
    ("RG1P",   "rppd", 2.0,   2.0,   1,  1,     "S2DP G1P VSS"),
    ("SW1",    "pmos", 10.0,  0.13,  2,  2,     "G1P SW1B G1N VDD"),
    ("RG1N",   "rppd", 2.0,   2.0,   1,  1,     "S2DN G1N VSS"),
    ("RG2P",   "rppd", 2.0,   0.8,   1,  1,     "S2DP G2P VSS"),
    ("SW2",    "pmos", 20.0,  0.13,  4,  2,     "G2P SW2B G2N VDD"),
    ("RG2N",   "rppd", 2.0,   0.8,   1,  1,     "S2DN G2N VSS"),
    ("RG3P",   "rppd", 4.0,   0.75,  1,  1,     "S2DP G3P VSS"),
    ("SW3",    "pmos", 40.0,  0.13,  8,  2,     "G3P SW3B G3N VDD"),
    ("RG3N",   "rppd", 4.0,   0.75,  1,  1,     "S2DN G3N VSS"),
    # dummies
    ("DPAIR",  "pmos", 20.0,  0.13,  4,  2,     "VDD VDD VDD VDD"),
    ("DCORE",  "nmos", 20.0,  0.25,  4,  2,     "VSS VSS VSS VSS"),
    ("DLOAD",  "nmos", 20.0,  0.25,  4,  2,     "VSS VSS VSS VSS"),
    ("DRL",    "rppd", 4.0,   7.7,   1,  2,     "VSS VSS VSS"),
    ("DRA",    "rppd", 2.0,   2.25,  1,  2,     "VSS VSS VSS"),
]

# FLOOR PLAN
# Rows from the bottom up, each centred on x = 0; a name takes one of its device's units.
# Matching, all about the axis x = 0:
# - regulation pair MP2A/MP2B: ABBA ABBA, with dummies at both ends and mirrored trunks
# - cross-coupled core: MN1B and MF (both on F) common-centroid around the two halves of MN1A,
#   whose size differs from MN1B's
# - pair loads: MRA/MRB ABBA and RA/RB ABBA, each with dummies at the ends
# - output loads RLP/RLN and the gain segments: halves mirrored about the axis, with dummies
ROWS = [
    ("ptap", "VSS"),
    ("res", "RG3P RG2P RG1P RG1N RG2N RG3N"),
    ("mos", "SW3 SW2 SW1 SW1 SW2 SW3"),
    ("ntap", "VDD"),
    ("res", "DRL RLP RLN RLN RLP DRL"),
    ("ptap", "VSS"),
    ("mos", "DCORE MN1B MF MN1A MN1A MF MN1B DCORE"),
    ("ptap", "VSS"),
    ("mos", "DLOAD MRA MRB MRB MRA DLOAD"),
    ("ptap", "VSS"),
    ("res", "RIN DRA RA RB RB RA DRA RF"),
    ("ntap", "VDD"),
    ("mos", "DPAIR MP2A MP2B MP2B MP2A MP2A MP2B MP2B MP2A DPAIR"),
    ("mos", "MPT MPT MPD MPT MPT"),
    ("ntap", "VDD"),
    ("mos", "CTF CTF CTF CTF"),
    ("ntap", "VDD"),
    ("res_flat", "RTF"),
    ("ptap", "VSS"),
]

# Vertical Metal3 trunks: x of each net's trunk (two for the rails). Pairs of nets sit mirrored.
TRUNKS = {
    "VSS": (-46.0, 46.0), "VDD": (-42.0, 42.0),
    "S2DP": -3.0, "S2DN": 3.0,
    "D2A": -6.0, "D2B": 6.0,
    "RPA": -9.0, "RPB": 9.0,
    "IN": -12.0, "F": 12.0,
    "T": 0.0,
    "G1P": -15.0, "G1N": 15.0, "G2P": -18.0, "G2N": 18.0, "G3P": -21.0, "G3N": 21.0,
    "SW1B": -30.0, "SW2B": -33.0, "SW3B": -36.0,
    "TG": 30.0, "IBP_TIA1": 33.0,
}
PORTS = "VDD VSS IN S2DP S2DN SW1B SW2B SW3B IBP_TIA1".split()
OUTPUT = "build/gds/tia_input.gds"

# RULES
# Dimensions in nm; the kit's rule names in the comments.
GRID = 5
UNIT_GAP = 1000
ROW_GAP = 1000
VIA = 190
VIA_SPACE = 290            # V1.b1 and V2.b1, used for every array
VIA_ENCLOSURE = 60         # M1/M2/M3 endcap 50
CONT = 160
CONT_SPACE = 200
PAD = 290                  # Metal1 under a Via1 on a 160 nm contact stripe
TRACK = 500
RAIL_TRACK = 1000
TRACK_SPACE = 400
TRUNK = 800
RAIL_TRUNK = 2000
RAILS = ("VDD", "VSS")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2), "NWell": (31, 0),
}


def fail(message):
    # KLayout ends a batch run quietly, and with status 0, on SystemExit
    sys.stderr.write(f"tia_input.py: {message}\n")
    sys.exit(1)


def um(value):
    return f"{value:g}u"


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tia_input")
layer = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}


def snap(value):
    return GRID * round(value / GRID)


def rect(name, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
    top.shapes(layer[name]).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def vias(name, x0, y0, x1, y1, enclosure=VIA_ENCLOSURE):
    """Fill the overlap of two metals with vias, at least one, centred."""
    x0, x1 = min(x0, x1) + enclosure, max(x0, x1) - enclosure
    y0, y1 = min(y0, y1) + enclosure, max(y0, y1) - enclosure
    pitch = VIA + VIA_SPACE
    columns = max(1, (x1 - x0 - VIA) // pitch + 1)
    rows = max(1, (y1 - y0 - VIA) // pitch + 1)
    left = snap((x0 + x1 - (columns - 1) * pitch - VIA) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - VIA) / 2)
    for i in range(columns):
        for j in range(rows):
            rect(name, left + i * pitch, bottom + j * pitch, left + i * pitch + VIA, bottom + j * pitch + VIA)


def boxes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


# PCELLS
# One variant for each size, created one at a time.
variants = {}


def pcell(kind, parameters):
    key = (kind, tuple(sorted(parameters.items())))
    if key not in variants:
        cell = layout.create_cell(kind, "SG13_dev", parameters)
        if cell is None:
            fail(f"no PCell {kind}")
        variants[key] = cell
    return variants[key]


devices = {}
for name, kind, w, l, ng, units, nets in DEVICES:
    if kind != "rppd" and ng % units:
        fail(f"{name}: {ng} fingers do not split into {units} units")
    unit_w = round(w / units, 6)
    if kind == "rppd":
        cell = pcell(kind, {"w": um(unit_w), "l": um(l), "b": "0"})
    else:
        cell = pcell(kind, {"w": um(unit_w), "l": um(l), "ng": str(ng // units)})
    devices[name] = {"kind": kind, "cell": cell, "nets": nets.split(), "left": units}


# ROWS
# Each row is built at y = 0 and reports its band and the Metal2 tracks it asks for. A track is
# (net, y0, y1); each row's tracks span the row and reach out to their trunk.
def tracks_below(top_edge, nets):
    result = {}
    for net in nets:
        width = RAIL_TRACK if net in RAILS else TRACK
        result[net] = (top_edge - width, top_edge)
        top_edge -= width + TRACK_SPACE
    return result


def tracks_above(bottom_edge, nets):
    result = {}
    for net in nets:
        width = RAIL_TRACK if net in RAILS else TRACK
        result[net] = (bottom_edge, bottom_edge + width)
        bottom_edge += width + TRACK_SPACE
    return result


def unique(items):
    return list(dict.fromkeys(items))


def place_units(names, width_of):
    """x of each unit's left edge, the row centred on x = 0."""
    widths = [width_of(name) for name in names]
    total = sum(widths) + UNIT_GAP * (len(names) - 1)
    x = snap(-total / 2)
    lefts = []
    for width in widths:
        lefts.append(x)
        x += width + UNIT_GAP
    return lefts, (lefts[0], x - UNIT_GAP)


def take(name):
    device = devices[name]
    if device["left"] == 0:
        fail(f"{name}: more units placed than the table gives")
    device["left"] -= 1
    return device


class Row:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names.split()
        self.shapes = []          # (layer, box) in row coordinates
        self.instances = []       # (cell, x, y, rotation)
        self.tracks = {}          # net -> list of (y0, y1)
        self.well = False

    def add(self, name, x0, y0, x1, y1):
        self.shapes.append((name, pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def add_vias(self, name, x0, y0, x1, y1, enclosure=VIA_ENCLOSURE):
        self.pending_vias.append((name, x0, y0, x1, y1, enclosure))

    def track(self, net, y0, y1):
        self.tracks.setdefault(net, []).append((y0, y1))


def build_mos(row):
    units = [take(name) for name in row.names]
    cells = [unit["cell"] for unit in units]
    actives = [boxes(cell, "Activ")[0] for cell in cells]
    lefts, row.extent = place_units(range(len(units)), lambda i: actives[i].width())
    row.well = units[0]["kind"] == "pmos"
    finger = min(active.height() for active in actives)

    # source and drain tracks over the active area
    diffusion_nets = unique(net for unit in units for net in (unit["nets"][2], unit["nets"][0]))
    height = (finger - 200 - TRACK_SPACE * (len(diffusion_nets) - 1)) // len(diffusion_nets) // GRID * GRID
    if height < VIA + 2 * VIA_ENCLOSURE:
        fail(f"row {row.names}: {len(diffusion_nets)} tracks do not fit on {finger} nm fingers")
    band = {}
    for index, net in enumerate(diffusion_nets):
        y0 = 100 + index * (height + TRACK_SPACE)
        band[net] = (y0, y0 + height)
        row.track(net, y0, y0 + height)

    # gate tracks below the gate straps
    gate_nets = unique(unit["nets"][1] for unit in units)
    gate_band = tracks_below(-965, gate_nets)
    for net, (y0, y1) in gate_band.items():
        row.track(net, y0, y1)

    for unit, cell, active, left in zip(units, cells, actives, lefts):
        dx = left - active.left
        row.instances.append((cell, dx, 0, 0))
        drain, gate, source, _ = unit["nets"]

        # stripes alternate source, drain, source
        stripes = [box for box in boxes(cell, "Metal1") if box.bottom >= active.bottom]
        for index, stripe in enumerate(stripes):
            net = source if index % 2 == 0 else drain
            centre = dx + stripe.center().x
            y0, y1 = band[net]
            row.add("Metal1", centre - PAD // 2, y0, centre + PAD // 2, y1)
            row.add_vias("Via1", centre - PAD // 2, y0, centre + PAD // 2, y1, enclosure=50)

        # gate strap: poly under the fingers, contacts, Metal1 bar and one stub to the gate track
        gates = [box for box in boxes(cell, "GatPoly")]
        x0, x1 = dx + gates[0].left, dx + gates[-1].right
        if x1 - x0 < CONT + 140:
            middle = (x0 + x1) // 2
            x0, x1 = middle - (CONT + 140) // 2, middle + (CONT + 140) // 2
        row.add("GatPoly", x0, -520, x1, -150)
        count = (x1 - x0 - 140 - CONT) // (CONT + CONT_SPACE) + 1
        first = (x0 + x1 - (count - 1) * (CONT + CONT_SPACE) - CONT) // 2
        for i in range(count):
            cx = first + i * (CONT + CONT_SPACE)
            row.add("Cont", cx, -415, cx + CONT, -255)
        row.add("Metal1", first - 50, -465, first + (count - 1) * (CONT + CONT_SPACE) + CONT + 50, -205)
        middle = (x0 + x1) // 2
        y0, y1 = gate_band[gate]
        row.add("Metal1", middle - 150, -465, middle + 150, y0)
        row.add_vias("Via1", middle - 150, y0, middle + 150, y1, enclosure=50)

    top_edge = max(active.height() for active in actives) + 180 + 300
    row.band = (min(y0 for y0, _ in gate_band.values()) - 300, snap(top_edge))


def build_res(row, flat=False):
    units = [take(name) for name in row.names]
    cells = [unit["cell"] for unit in units]
    # rppd bodies run along y; a flat row turns them by 90 degrees
    rotation = 1 if flat else 0
    transform = pya.Trans(rotation, False, 0, 0)
    spans = []
    for cell in cells:
        extent = pya.Box()
        for box in boxes(cell, "GatPoly"):
            extent += box.transformed(transform)
        spans.append(extent)
    lefts, row.extent = place_units(range(len(units)), lambda i: spans[i].width())
    low = min(span.bottom for span in spans)
    high = max(span.top for span in spans)

    bottom_nets = unique(unit["nets"][0] for unit in units)
    top_nets = unique(unit["nets"][1] for unit in units)
    if flat:
        bottom_nets = unique(bottom_nets + top_nets)
        top_nets = []
    bottom_band = tracks_below(low - 500, bottom_nets)
    top_band = tracks_above(high + 500, top_nets)
    for band in (bottom_band, top_band):
        for net, (y0, y1) in band.items():
            row.track(net, y0, y1)

    for unit, cell, span, left in zip(units, cells, spans, lefts):
        dx = left - span.left
        row.instances.append((cell, dx, 0, rotation))
        bars = sorted((box.transformed(transform).moved(dx, 0) for box in boxes(cell, "Metal1")),
                      key=lambda box: (box.bottom, box.left))
        if flat:
            bars.sort(key=lambda box: box.left)
        for pin, bar in enumerate(bars[:2]):
            net = unit["nets"][pin]
            if flat or pin == 0:
                y0, y1 = bottom_band[net]
                row.add("Metal1", bar.left, bar.bottom, bar.right, y0)
            else:
                y0, y1 = top_band[net]
                row.add("Metal1", bar.left, bar.top, bar.right, y1)
            row.add_vias("Via1", bar.left, y0, bar.right, y1, enclosure=50)

    all_tracks = list(bottom_band.values()) + list(top_band.values())
    row.band = (min(y0 for y0, _ in all_tracks) - 300, max(y1 for _, y1 in all_tracks) + 300)


def build_tap(row, width):
    net = row.names[0]
    kind = "ntap1" if row.kind == "ntap" else "ptap1"
    cell = pcell(kind, {"w": um(width / 1000), "l": "1u"})
    left = snap(-width / 2)
    row.instances.append((cell, left, 0, 0))
    metal = boxes(cell, "Metal1")[0].moved(left, 0)
    row.track(net, metal.bottom, metal.top)
    row.add_vias("Via1", metal.left, metal.bottom, metal.right, metal.top)
    row.extent = (left, left + width)
    row.band = (-500, 1500)
    row.well = row.kind == "ntap"


rows = []
for kind, names in ROWS:
    row = Row(kind, names)
    row.pending_vias = []
    if kind == "mos":
        build_mos(row)
    elif kind in ("res", "res_flat"):
        build_res(row, flat=kind == "res_flat")
    rows.append(row)

for name, device in devices.items():
    if device["left"]:
        fail(f"{name}: {device['left']} units not placed")

# taps span the widest row
span = max(max(-row.extent[0], row.extent[1]) for row in rows if row.kind not in ("ptap", "ntap"))
tap_width = snap(2 * span + 2000)
for row in rows:
    if row.kind in ("ptap", "ntap"):
        build_tap(row, tap_width)

# STACK
# Rows go up from y = 0 with ROW_GAP between bands; the shapes go into the top cell.
y = 0
net_tracks = {}
for row in rows:
    offset = y - row.band[0]
    row.offset = offset
    for cell, dx, dy, rotation in row.instances:
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, False, dx, dy + offset)))
    for name, box in row.shapes:
        rect(name, box.left, box.bottom + offset, box.right, box.top + offset)
    for name, x0, y0, x1, y1, enclosure in row.pending_vias:
        vias(name, x0, y0 + offset, x1, y1 + offset, enclosure)
    for net, spans in row.tracks.items():
        for y0, y1 in spans:
            net_tracks.setdefault(net, []).append((row, y0 + offset, y1 + offset))
    y = row.band[1] + offset + ROW_GAP

# WELLS
# One NWell over each run of adjacent well rows, as wide as the widest of them.
group = []
for row in rows + [None]:
    if row is not None and row.well:
        group.append(row)
        continue
    if group:
        left = min(r.extent[0] for r in group) - 600
        right = max(r.extent[1] for r in group) + 600
        rect("NWell", left, group[0].band[0] + group[0].offset, right, group[-1].band[1] + group[-1].offset)
        group = []

# TRACKS AND TRUNKS
trunk_x = {}
for net, positions in TRUNKS.items():
    positions = positions if isinstance(positions, tuple) else (positions,)
    trunk_x[net] = [round(x * 1000) for x in positions]
for net, spans in net_tracks.items():
    if net not in trunk_x and len(spans) > 1:
        fail(f"net {net} spans rows but has no trunk")

for net, spans in net_tracks.items():
    width = RAIL_TRUNK if net in RAILS else TRUNK
    xs = trunk_x.get(net, [])
    for row, y0, y1 in spans:
        left = min([row.extent[0]] + [x - width // 2 for x in xs])
        right = max([row.extent[1]] + [x + width // 2 for x in xs])
        rect("Metal2", left, y0, right, y1)
        for x in xs:
            vias("Via2", x - width // 2, y0, x + width // 2, y1)
    for x in xs:
        low = min(y0 for _, y0, _ in spans)
        high = max(y1 for _, _, y1 in spans)
        if net in PORTS:
            high = max(high, low + 3000)
        rect("Metal3", x - width // 2, low, x + width // 2, high)

# PORTS
# Labels on Metal3 pins at the top of each port's first trunk.
for net in PORTS:
    x = trunk_x[net][0]
    high = max(y1 for _, _, y1 in net_tracks[net])
    low = min(y0 for _, y0, _ in net_tracks[net])
    high = max(high, low + 3000)
    width = RAIL_TRUNK if net in RAILS else TRUNK
    rect("Metal3.pin", x - width // 2, high - 1000, x + width // 2, high)
    top.shapes(layer["Metal3.pin"]).insert(pya.Text(net, pya.Trans(x, high - 500)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"tia_input: {box.width():.2f} um x {box.height():.2f} um, written to {OUTPUT}")
