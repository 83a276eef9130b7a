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
# - regulation pair MP2A/MP2B: ABBA ABBA, with dummies at both ends
# - cross-coupled core: MN1B and MF, both on F, common-centroid around the two halves of MN1A,
#   which is too small to match MN1B; dummies at both ends
# - pair loads: MRA/MRB ABBA and RA/RB ABBA, each with dummies at the ends
# - output loads RLP/RLN: PNNP with dummies at the ends
# - gain segments and their switches: P halves left of the axis, N halves mirrored on the right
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
# Matched nets: each row gives them tracks of equal, mirrored length, on the outside of its stacks.
MATCHED = [("D2A", "D2B"), ("RPA", "RPB"), ("IN", "F"), ("S2DP", "S2DN"),
           ("G1P", "G1N"), ("G2P", "G2N"), ("G3P", "G3N")]
PORTS = "VDD VSS IN S2DP S2DN SW1B SW2B SW3B IBP_TIA1".split()
OUTPUT = "build/gds/tia_input.gds"

# RULES
# Dimensions in nm.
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

    # the PCells draw broken devices without a word for these sizes
    finger_nm = round(1000 * w / ng)
    if kind != "rppd" and finger_nm < 300 and finger_nm % 10:
        fail(f"{name}: a {finger_nm} nm finger must be a multiple of 10 nm")
    if kind == "rppd" and unit_w < 0.5:
        fail(f"{name}: {unit_w} um units are under the 0.5 um of rppd")

    if kind == "rppd":
        cell = pcell(kind, {"w": um(unit_w), "l": um(l), "b": "0"})
    else:
        cell = pcell(kind, {"w": um(unit_w), "l": um(l), "ng": str(ng // units)})
    devices[name] = {"kind": kind, "cell": cell, "nets": nets.split(), "unplaced": units}


# ROWS
# Each row is built at y = 0: its instances, shapes, Via1 landings and the Metal2 tracks they land on.
# A track runs from its outermost landing to its net's trunk.
class Row:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names.split()
        self.instances = []       # (cell, x, rotation)
        self.shapes = []          # (layer, x0, y0, x1, y1)
        self.vias = []            # (x0, y0, x1, y1, enclosure)
        self.tracks = {}          # (net, y0, y1) -> [x0, x1] of its landings
        self.well = False

    def add(self, name, x0, y0, x1, y1):
        self.shapes.append((name, x0, y0, x1, y1))

    def land(self, net, band, x0, x1, enclosure=50):
        y0, y1 = band
        self.vias.append((x0, y0, x1, y1, enclosure))
        reach = self.tracks.setdefault((net, y0, y1), [x0, x1])
        reach[0], reach[1] = min(reach[0], x0), max(reach[1], x1)


def tracks_below(top_edge, nets):
    bands = {}
    for net in nets:
        width = RAIL_TRACK if net in RAILS else TRACK
        bands[net] = (top_edge - width, top_edge)
        top_edge -= width + TRACK_SPACE
    return bands


def tracks_above(bottom_edge, nets):
    bands = {}
    for net in nets:
        width = RAIL_TRACK if net in RAILS else TRACK
        bands[net] = (bottom_edge, bottom_edge + width)
        bottom_edge += width + TRACK_SPACE
    return bands


def unique(items):
    return list(dict.fromkeys(items))


def stack_order(nets):
    """Nets of a stack of tracks, each matched pair moved to its two ends."""
    nets = unique(nets)
    for first, second in MATCHED:
        if first in nets and second in nets:
            nets = [first] + [net for net in nets if net not in (first, second)] + [second]
    return nets


def mirror_matched(row, bands):
    """Give each matched pair in a stack the same tracks, mirrored about x = 0."""
    for first, second in MATCHED:
        if first in bands and second in bands:
            keys = [(net, *bands[net]) for net in (first, second)]
            half = max(abs(x) for key in keys for x in row.tracks[key])
            for key in keys:
                row.tracks[key] = [-half, half]


def place_units(widths):
    """Left edge of each unit, the row centred on x = 0."""
    x = snap(-(sum(widths) + UNIT_GAP * (len(widths) - 1)) / 2)
    lefts = []
    for width in widths:
        lefts.append(x)
        x += width + UNIT_GAP
    return lefts, (lefts[0], x - UNIT_GAP)


def take(name):
    device = devices[name]
    if device["unplaced"] == 0:
        fail(f"{name}: more units placed than the table gives")
    device["unplaced"] -= 1
    return device


def build_mos(row):
    units = [take(name) for name in row.names]
    actives = [boxes(unit["cell"], "Activ")[0] for unit in units]
    lefts, row.extent = place_units([active.width() for active in actives])
    row.well = units[0]["kind"] == "pmos"
    finger = min(active.height() for active in actives)

    # source and drain tracks over the active area
    diffusion_nets = stack_order(net for unit in units for net in (unit["nets"][2], unit["nets"][0]))
    count = len(diffusion_nets)
    height = (finger - 200 - TRACK_SPACE * (count - 1)) // count // GRID * GRID
    if height < VIA + 2 * VIA_ENCLOSURE:
        fail(f"row {' '.join(row.names)}: {count} tracks do not fit on {finger} nm fingers")
    diffusion_band = {net: (100 + i * (height + TRACK_SPACE), 100 + i * (height + TRACK_SPACE) + height)
                      for i, net in enumerate(diffusion_nets)}

    # gate tracks below the gate straps
    gate_band = tracks_below(-965, stack_order(unit["nets"][1] for unit in units))

    for unit, active, left in zip(units, actives, lefts):
        cell = unit["cell"]
        dx = left - active.left
        row.instances.append((cell, dx, 0))
        drain, gate, source, _ = unit["nets"]

        # stripes alternate source and drain
        stripes = [box for box in boxes(cell, "Metal1") if box.bottom >= active.bottom]
        for index, stripe in enumerate(stripes):
            net = source if index % 2 == 0 else drain
            centre = dx + stripe.center().x
            y0, y1 = diffusion_band[net]
            row.add("Metal1", centre - PAD // 2, y0, centre + PAD // 2, y1)
            row.land(net, (y0, y1), centre - PAD // 2, centre + PAD // 2)

        # gate strap: poly under the fingers, contacts, Metal1 bar and one stub to the gate track
        # The contacts sit 255 nm below the active (Cnt.e asks 140) and the bar 205 nm below the
        # source and drain stripes (M1.b asks 180).
        gates = boxes(cell, "GatPoly")
        x0, x1 = dx + gates[0].left, dx + gates[-1].right
        middle = (x0 + x1) // 2
        if x1 - x0 < CONT + 140:
            x0, x1 = middle - (CONT + 140) // 2, middle + (CONT + 140) // 2
        row.add("GatPoly", x0, -520, x1, -150)
        pitch = CONT + CONT_SPACE
        count = (x1 - x0 - 140 - CONT) // pitch + 1
        first = (x0 + x1 - (count - 1) * pitch - CONT) // 2
        for i in range(count):
            row.add("Cont", first + i * pitch, -415, first + i * pitch + CONT, -255)
        row.add("Metal1", first - 50, -465, first + (count - 1) * pitch + CONT + 50, -205)
        y0, y1 = gate_band[gate]
        row.add("Metal1", middle - 150, -465, middle + 150, y0)
        row.land(gate, (y0, y1), middle - 150, middle + 150)
    mirror_matched(row, diffusion_band)
    mirror_matched(row, gate_band)

    bottom = min(y0 for y0, _ in gate_band.values())
    row.band = (bottom - 300, snap(max(active.height() for active in actives) + 480))


def build_res(row, flat=False):
    units = [take(name) for name in row.names]
    # rppd bodies run along y; a flat row turns them by 90 degrees
    rotation = 1 if flat else 0
    turn = pya.Trans(rotation, False, 0, 0)
    spans = []
    for unit in units:
        extent = pya.Box()
        for box in boxes(unit["cell"], "GatPoly"):
            extent += box.transformed(turn)
        spans.append(extent)
    lefts, row.extent = place_units([span.width() for span in spans])

    # first pins to tracks below, second pins above (flat: both below)
    first_nets = stack_order(unit["nets"][0] for unit in units)
    second_nets = stack_order(unit["nets"][1] for unit in units)
    if flat:
        first_nets, second_nets = stack_order(first_nets + second_nets), []
    below = tracks_below(min(span.bottom for span in spans) - 500, first_nets)
    above = tracks_above(max(span.top for span in spans) + 500, second_nets)

    for unit, span, left in zip(units, spans, lefts):
        dx = left - span.left
        row.instances.append((unit["cell"], dx, rotation))
        bars = [box.transformed(turn).moved(dx, 0) for box in boxes(unit["cell"], "Metal1")]
        bars.sort(key=lambda box: box.left if flat else box.bottom)
        for pin, bar in enumerate(bars):
            net = unit["nets"][pin]
            if flat or pin == 0:
                y0, y1 = below[net]
                row.add("Metal1", bar.left, bar.bottom, bar.right, y0)
            else:
                y0, y1 = above[net]
                row.add("Metal1", bar.left, bar.top, bar.right, y1)
            row.land(net, (y0, y1), bar.left, bar.right)
    mirror_matched(row, below)
    mirror_matched(row, above)

    bands = list(below.values()) + list(above.values())
    row.band = (min(y0 for y0, _ in bands) - 300, max(y1 for _, y1 in bands) + 300)


def build_tap(row, width):
    kind = "ntap1" if row.kind == "ntap" else "ptap1"
    cell = pcell(kind, {"w": um(width / 1000), "l": "1u"})
    left = snap(-width / 2)
    row.instances.append((cell, left, 0))
    metal = boxes(cell, "Metal1")[0].moved(left, 0)
    row.land(row.names[0], (metal.bottom, metal.top), metal.left, metal.right, enclosure=VIA_ENCLOSURE)
    row.extent = (left, left + width)
    row.band = (-500, 1500)
    row.well = row.kind == "ntap"


rows = [Row(kind, names) for kind, names in ROWS]
for row in rows:
    if row.kind == "mos":
        build_mos(row)
    elif row.kind in ("res", "res_flat"):
        build_res(row, flat=row.kind == "res_flat")
for name, device in devices.items():
    if device["unplaced"]:
        fail(f"{name}: {device['unplaced']} units not placed")

# taps span the widest row
span = max(max(-row.extent[0], row.extent[1]) for row in rows if row.kind not in ("ptap", "ntap"))
for row in rows:
    if row.kind in ("ptap", "ntap"):
        build_tap(row, snap(2 * span + 2000))

# STACK
# Rows go up from y = 0, ROW_GAP apart.
y = 0
tracks = []                       # (net, y0, y1, x0, x1) in the top cell
for row in rows:
    offset = y - row.band[0]
    row.offset = offset
    for cell, dx, rotation in row.instances:
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, False, dx, offset)))
    for name, x0, y0, x1, y1 in row.shapes:
        rect(name, x0, y0 + offset, x1, y1 + offset)
    for x0, y0, x1, y1, enclosure in row.vias:
        vias("Via1", x0, y0 + offset, x1, y1 + offset, enclosure)
    for (net, y0, y1), (x0, x1) in row.tracks.items():
        tracks.append((net, y0 + offset, y1 + offset, x0, x1))
    y = row.band[1] + offset + ROW_GAP

# WELLS
# One NWell over each run of adjacent well rows, as wide as the widest of them.
group = []
for row in rows + [None]:
    if row is not None and row.well:
        group.append(row)
        continue
    if group:
        left = min(member.extent[0] for member in group) - 600
        right = max(member.extent[1] for member in group) + 600
        rect("NWell", left, group[0].band[0] + group[0].offset, right, group[-1].band[1] + group[-1].offset)
        group = []

# TRACKS AND TRUNKS
trunks = {}
for net, positions in TRUNKS.items():
    width = RAIL_TRUNK if net in RAILS else TRUNK
    positions = positions if isinstance(positions, tuple) else (positions,)
    trunks[net] = [(round(x * 1000) - width // 2, round(x * 1000) + width // 2) for x in positions]
for net in unique(track[0] for track in tracks):
    if net not in trunks and sum(track[0] == net for track in tracks) > 1:
        fail(f"net {net} has tracks in several rows but no trunk")

for net, y0, y1, x0, x1 in tracks:
    edges = [x for trunk in trunks.get(net, []) for x in trunk]
    rect("Metal2", min([x0] + edges), y0, max([x1] + edges), y1)
    for left, right in trunks.get(net, []):
        vias("Via2", left, y0, right, y1)

for net, spans in trunks.items():
    low = min(y0 for name, y0, _, _, _ in tracks if name == net)
    high = max(y1 for name, _, y1, _, _ in tracks if name == net)
    high = max(high, low + 3000)
    for left, right in spans:
        rect("Metal3", left, low, right, high)

    # port label on Metal3 at the top of the first trunk
    if net in PORTS:
        left, right = spans[0]
        rect("Metal3.pin", left, high - 1000, right, high)
        top.shapes(layer["Metal3.pin"]).insert(pya.Text(net, pya.Trans((left + right) // 2, high - 500)))
missing = [net for net in PORTS if net not in trunks]
if missing:
    fail(f"ports without a trunk: {' '.join(missing)}")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"tia_input: {box.width():.2f} um x {box.height():.2f} um, written to {OUTPUT}")
