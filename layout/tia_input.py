# SPDX-License-Identifier: Apache-2.0
import os
import sys

import pya

# DEVICES
# Sizes are the schematic's (w in um for all units together). A device is drawn as `units` equal
# parallel pieces, which LVS merges back, or for a resistor in SERIES as a chain of equal bars joined
# end to end on Metal1. Nets are d g s b for MOS and 1 2 b for rppd. Dummies have every terminal on
# their rail, so LVS drops them.
DEVICES = [
    # name     kind    w      l      ng   units  nets
    # input sink and common-gate device
    ("RIN",    "rppd", 2.0,   26.4,  1,   1,     "VSS IN VSS"),
    ("MN1A",   "nmos", 5.0,   0.13,  2,   1,     "S2DP GA IN VSS"),
    ("MN1A0",  "nmos", 15.0,  0.13,  6,   1,     "S2DP GA A0S VSS"),
    ("SA0S",   "nmos", 20.0,  0.13,  4,   1,     "A0S SW3 IN VSS"),
    # setting-0 sink, mirrored from the pair reference
    ("MPS0",   "pmos", 7.6,   0.4,   4,   1,     "NS X VDD VDD"),
    ("MNS0",   "nmos", 4.0,   1.0,   1,   1,     "NS NS VSS VSS"),
    ("MS0",    "nmos", 32.4,  1.0,   8,   2,     "SK NS VSS VSS"),
    ("SS0",    "nmos", 5.0,   0.13,  1,   1,     "IN SW3 SK VSS"),
    # regulation pair, its tail and the tail's mirror
    ("MPD",    "pmos", 8.0,   0.2,   1,   1,     "IBP_TIA1 IBP_TIA1 VDD VDD"),
    ("RTF",    "rppd", 0.5,   96.0,  1,   3,     "IBP_TIA1 TG VSS"),
    ("CTF",    "pmos", 40.0,  25.0,  4,   4,     "VDD TG VDD VDD"),
    ("MPT",    "pmos", 768.0, 0.2,   96,  8,     "T TG VDD VDD"),
    ("MP2A",   "pmos", 160.0, 0.2,   32,  4,     "D2A IN T T"),
    ("MP2B",   "pmos", 160.0, 0.2,   32,  4,     "D2B VREF T T"),
    # pair reference
    ("MPR",    "pmos", 3.8,   0.4,   2,   1,     "X X VDD VDD"),
    ("RX",     "rppd", 0.5,   67.9,  1,   2,     "X VREFR VSS"),
    ("RREF",   "rppd", 0.5,   53.7,  1,   2,     "VREFR VSS VSS"),
    ("RRF",    "rppd", 0.5,   385.0, 1,   11,    "VREFR VREF VSS"),
    ("CRF",    "nmos", 200.0, 10.0,  16,  16,    "VSS VREF VSS VSS"),
    # mirror load and the setting-0 booster gain
    ("MLB",    "nmos", 48.0,  0.6,   8,   2,     "D2B D2B VSS VSS"),
    ("MLA",    "nmos", 48.0,  0.6,   8,   2,     "D2A D2B VSS VSS"),
    ("RA1",    "rppd", 1.0,   15.4,  1,   1,     "D2A A1 VSS"),
    ("SA1",    "nmos", 4.0,   0.13,  1,   1,     "A1 SA1G D2B VSS"),
    ("RSA1",   "rppd", 0.5,   192.0, 1,   6,     "SW1 SA1G VSS"),
    ("CSA1",   "nmos", 14.0,  14.0,  2,   2,     "VSS SA1G VSS VSS"),
    ("RA0",    "rppd", 1.0,   7.7,   1,   1,     "D2A A0 VSS"),
    ("SA0",    "nmos", 4.0,   0.13,  1,   1,     "A0 SW3 D2B VSS"),
    # level shift
    ("MPFS",   "pmos", 80.0,  0.2,   10,  2,     "GA TG VDD VDD"),
    ("MFA",    "pmos", 64.0,  0.13,  16,  4,     "VSS D2A GA GA"),
    # antiphase device and its setting-0 copies
    ("MN1B",   "nmos", 56.0,  0.13,  8,   2,     "S2DN GB F VSS"),
    ("MN1B0",  "nmos", 168.0, 0.13,  24,  4,     "B0 GB0 F VSS"),
    ("SB0",    "pmos", 20.0,  0.13,  4,   1,     "S2DN SW3B B0 VDD"),
    ("MF",     "nmos", 18.0,  0.13,  4,   2,     "VDD GA F VSS"),
    ("RF",     "rppd", 4.0,   4.5,   1,   1,     "F VSS VSS"),
    ("RF0",    "rppd", 2.0,   8.1,   1,   1,     "F SF0 VSS"),
    ("SF0",    "nmos", 20.0,  0.13,  4,   1,     "SF0 SW3 VSS VSS"),
    # antiphase bias
    ("MPRB",   "pmos", 7.6,   0.4,   4,   2,     "DREP X VDD VDD"),
    ("MRB",    "nmos", 24.5,  0.13,  3,   1,     "DREP DREP F VSS"),
    ("RGB",    "rppd", 0.5,   385.0, 1,   11,    "DREP GB VSS"),
    ("CGB",    "nmos", 40.0,  10.0,  4,   4,     "VSS GB VSS VSS"),
    ("RGB0",   "rppd", 0.5,   385.0, 1,   11,    "DREP GB0 VSS"),
    ("CGB0",   "nmos", 40.0,  10.0,  4,   4,     "VSS GB0 VSS VSS"),
    # output loads and gain segments
    ("RLP",    "rppd", 2.0,   7.7,   1,   2,     "VDD S2DP VSS"),
    ("RLN",    "rppd", 2.0,   7.7,   1,   2,     "VDD S2DN VSS"),
    ("RG1P",   "rppd", 2.0,   5.6,   1,   1,     "G1P S2DP VSS"),
    ("SW1",    "pmos", 5.0,   0.13,  2,   2,     "G1P SW1B G1N VDD"),
    ("RG1N",   "rppd", 2.0,   5.6,   1,   1,     "G1N S2DN VSS"),
    ("RG2P",   "rppd", 2.0,   1.9,   1,   1,     "G2P S2DP VSS"),
    ("SW2A",   "pmos", 20.0,  0.13,  4,   1,     "G2P SW2B MCM VDD"),
    ("SW2B",   "pmos", 20.0,  0.13,  4,   1,     "MCM SW2B G2N VDD"),
    ("RG2N",   "rppd", 2.0,   1.9,   1,   1,     "G2N S2DN VSS"),
    ("RG3P",   "rppd", 2.0,   1.3,   1,   1,     "G3P S2DP VSS"),
    ("SW3",    "pmos", 20.0,  0.13,  4,   2,     "G3P SW3B G3N VDD"),
    ("RG3N",   "rppd", 2.0,   1.3,   1,   1,     "G3N S2DN VSS"),
    # split termination of segment 2: its midpoint's capacitor, switch and keepers
    ("SCM",    "pmos", 40.0,  0.13,  8,   1,     "MCM SW3 CMC VDD"),
    ("CMCM",   "nmos", 200.0, 10.0,  16,  16,    "VSS CMC VSS VSS"),
    ("RKC",    "rppd", 0.5,   192.0, 1,   6,     "MCM CMC VSS"),
    ("KP",     "pmos", 0.5,   2.0,   1,   1,     "G2P VSS MCM VDD"),
    ("KN",     "pmos", 0.5,   2.0,   1,   1,     "MCM VSS G2N VDD"),
    # peaking control
    ("MXP",    "nmos", 4.0,   0.13,  2,   2,     "S2DP S2DN XP VSS"),
    ("MXN",    "nmos", 4.0,   0.13,  2,   2,     "S2DN S2DP XN VSS"),
    ("RXP",    "rppd", 0.5,   28.8,  1,   1,     "XP VSS VSS"),
    ("RXN",    "rppd", 0.5,   28.8,  1,   1,     "VSS XN VSS"),
    ("SXP1",   "nmos", 2.0,   0.13,  1,   1,     "XP SW1B CP1 VSS"),
    ("CXP1",   "pmos", 2.0,   0.8,   1,   1,     "VDD CP1 VDD VDD"),
    ("SXN1",   "nmos", 2.0,   0.13,  1,   1,     "XN SW1B CN1 VSS"),
    ("CXN1",   "pmos", 2.0,   0.8,   1,   1,     "VDD CN1 VDD VDD"),
    ("SXP2",   "nmos", 2.0,   0.13,  1,   1,     "XP SW1B CP2 VSS"),
    ("CXP2",   "pmos", 2.0,   0.8,   1,   1,     "VDD CP2 VDD VDD"),
    ("SXN2",   "nmos", 2.0,   0.13,  1,   1,     "XN SW1B CN2 VSS"),
    ("CXN2",   "pmos", 2.0,   0.8,   1,   1,     "VDD CN2 VDD VDD"),
    ("HXP1",   "nmos", 0.5,   4.0,   1,   1,     "CP1 SW1 XP VSS"),
    ("HXN1",   "nmos", 0.5,   4.0,   1,   1,     "CN1 SW1 XN VSS"),
    ("HXP2",   "nmos", 0.5,   4.0,   1,   1,     "CP2 SW1 XP VSS"),
    ("HXN2",   "nmos", 0.5,   4.0,   1,   1,     "CN2 SW1 XN VSS"),
    # dummies
    ("DPAIR",  "pmos", 10.0,  0.2,   2,   2,     "T T T T"),
    ("DCORE",  "nmos", 14.0,  0.13,  2,   2,     "VSS VSS VSS VSS"),
    ("DLOAD",  "nmos", 12.0,  0.6,   2,   2,     "VSS VSS VSS VSS"),
    ("DRL",    "rppd", 2.0,   7.7,   1,   2,     "VSS VSS VSS"),
]

# Long bars are cut into a chain of shorter ones, so that the rows stay low. Each cut adds two
# contact heads of 70 Ohm at 0.5 um, under 1% of these values.
SERIES = ("RTF", "RX", "RREF", "RRF", "RGB", "RGB0", "RSA1", "RKC")

# FLOOR PLAN
# Rows from the bottom up, each centred on x = 0; a name takes one of its device's units, and a
# chain's units are placed side by side in order. A MOS row takes its gates to tracks below the
# fingers and its sources and drains to tracks above them. Flipped rows are mirrored in y: the first
# tail row turns its GA and T tracks towards the pair and the level shift below it.
# Matching, all about the axis x = 0:
# - regulation pair MP2A/MP2B: ABBA ABBA in units of eight fingers, dummies at both ends
# - mirror load MLA/MLB: ABBA, dummies at both ends
# - MN1B and its replica MRB: same 0.13 um length, side by side at the centre of the antiphase row,
#   MRB between the two halves of MN1B, the setting-0 copies outside them
# - MPR with MPRB: MPR between the two halves of MPRB
# - tail MPT with its mirror MPD and the level-shift source MPFS: one row of 8 um fingers, MPD on the
#   axis, MPFS in two halves beside it
# - output loads RLP/RLN: PN left and NP right of the gain segments, dummies at the ends
# - peaking pair MXP/MXN: PNNP, its switches and capacitors mirrored, P side left
# - gain segments and their switches: P halves left of the axis, N halves mirrored on the right
ROWS = [
    ("ptap", "VSS"),
    ("mos", "CMCM CMCM CMCM CMCM"),
    ("mos", "CMCM CMCM CMCM CMCM"),
    ("ptap", "VSS"),
    ("mos", "CMCM CMCM CMCM CMCM"),
    ("mos", "CMCM CMCM CMCM CMCM"),
    ("ptap", "VSS"),
    ("res", "RKC " * 6),
    ("ntap", "VDD"),
    ("mos", "SCM"),
    ("ntap", "VDD"),
    ("mos", "CXP2 CXP1 SW3 SW1 SW2A KP KN SW2B SW1 SW3 CXN1 CXN2 SB0"),
    ("ntap", "VDD"),
    ("res", "DRL RLP RLN RG3P RG2P RG1P RG1N RG2N RG3N RLN RLP DRL"),
    ("ptap", "VSS"),
    ("res_flat", "RXP RXN"),
    ("mos", "HXP2 HXP1 SXP2 SXP1 MXP MXN MXN MXP SXN1 SXN2 HXN1 HXN2"),
    ("ptap", "VSS"),
    ("mos", "SF0 DCORE MN1B0 MN1B0 MN1B MRB MN1B MN1B0 MN1B0 DCORE"),
    ("ptap", "VSS"),
    ("mos", "SA0S MN1A0 MF MN1A MF SS0"),
    ("res_flat", "RF0 RF RIN"),
    ("ptap", "VSS"),
    ("mos", "DPAIR MP2A MP2B MP2B MP2A MP2A MP2B MP2B MP2A DPAIR"),
    ("ntap", "T"),
    ("ptap", "VSS"),
    ("mos", "MFA MFA MFA MFA"),
    ("ntap", "GA"),
    ("ptap", "VSS"),
    ("mos", "SA1 DLOAD MLA MLB MLB MLA DLOAD SA0"),
    ("res", "RA1 RA0"),
    ("ptap", "VSS"),
    ("mos", "MPT MPT MPFS MPD MPFS MPT MPT", "flip"),
    ("ntap", "VDD"),
    ("mos", "MPT MPT MPT MPT"),
    ("ntap", "VDD"),
    ("mos", "CTF CTF"),
    ("mos", "CTF MPS0 CTF"),
    ("ntap", "VDD"),
    ("mos", "MPRB MPR MPRB"),
    ("ntap", "VDD"),
    ("ptap", "VSS"),
    ("mos", "CRF CRF CRF CRF"),
    ("mos", "CRF CRF CRF CRF"),
    ("ptap", "VSS"),
    ("mos", "CRF CRF CRF CRF"),
    ("mos", "CRF CRF CRF CRF"),
    ("ptap", "VSS"),
    ("res", "RTF RTF RTF RX RX RREF RREF " + "RRF " * 11 + "RGB " * 11),
    ("ptap", "VSS"),
    ("mos", "CGB CGB CGB CGB"),
    ("ptap", "VSS"),
    ("res", "RGB0 " * 11),
    ("ptap", "VSS"),
    ("mos", "CGB0 CGB0 CGB0 CGB0"),
    ("ptap", "VSS"),
    ("res", "RSA1 " * 6),
    ("ptap", "VSS"),
    ("mos", "CSA1 CSA1"),
    ("ptap", "VSS"),
    ("mos", "MS0 MNS0 MS0"),
    ("ptap", "VSS"),
]

# Tracks nearest the devices, in this order, with wider spacing around the nets that cost bandwidth
# or noise. Matched nets sit side by side and get mirrored tracks of equal length.
FIRST = ["IN", "GA", "D2A", "D2B", "S2DP", "S2DN", "F"]
SENSITIVE = {"IN", "GA", "D2A", "S2DP", "S2DN", "F", "G1P", "G1N", "G2P", "G2N", "G3P", "G3N"}
MATCHED = [("D2A", "D2B"), ("S2DP", "S2DN"), ("XP", "XN"), ("CP1", "CN1"), ("CP2", "CN2"),
           ("G1P", "G1N"), ("G2P", "G2N"), ("G3P", "G3N")]

# Vertical Metal3 trunks join a net's tracks across rows. Rails sit outside the rows, every other
# trunk in the free slot nearest its landings, matched pairs mirrored. Neighbouring trunks couple
# about 50 aF/um at the slot pitch, so the sensitive ones keep two slots clear on either side.
RAIL_TRUNKS = {"VSS": 5.0, "VDD": 2.0}     # um outside the widest row
PORTS = "VDD VSS IN S2DP S2DN SW1B SW1 SW2B SW3B SW3 IBP_TIA1".split()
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
WIDE_SPACE = 1000
TRUNK = 800
TRUNK_PITCH = 1600
GUARD = 2                  # slots kept clear beside a sensitive trunk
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
    series = name in SERIES
    if kind != "rppd" and ng % units:
        fail(f"{name}: {ng} fingers do not split into {units} units")
    unit_w = w if series else round(w / units, 6)
    unit_l = round(l / units, 6) if series else l

    # the PCells draw broken devices without a word for these sizes
    finger_nm = round(1000 * w / ng)
    if kind != "rppd" and finger_nm < 300 and finger_nm % 10:
        fail(f"{name}: a {finger_nm} nm finger must be a multiple of 10 nm")
    if kind == "rppd" and unit_w < 0.5:
        fail(f"{name}: {unit_w} um units are under the 0.5 um of rppd")
    if round(1000 * unit_l) % GRID:
        fail(f"{name}: {unit_l} um bars are off the {GRID} nm grid")

    if kind == "rppd":
        cell = pcell(kind, {"w": um(unit_w), "l": um(unit_l), "b": "0"})
    else:
        cell = pcell(kind, {"w": um(unit_w), "l": um(l), "ng": str(ng // units)})
    devices[name] = {"kind": kind, "cell": cell, "nets": nets.split(), "units": units, "placed": 0,
                     "series": series}


# ROWS
# Each row is built at y = 0: its instances, shapes, Via1 landings and the Metal2 tracks they land on.
# A track runs from its outermost landing to its net's trunk.
class Row:
    def __init__(self, kind, names, flip=""):
        self.kind = kind
        self.names = names.split()
        self.flip = flip == "flip"
        self.instances = []       # (cell, x, rotation)
        self.shapes = []          # (layer, x0, y0, x1, y1)
        self.vias = []            # (x0, y0, x1, y1, enclosure)
        self.tracks = {}          # (net, y0, y1) -> [x0, x1] of its landings
        self.well = None

    def add(self, name, x0, y0, x1, y1):
        self.shapes.append((name, x0, y0, x1, y1))

    def land(self, net, band, x0, x1, enclosure=50):
        y0, y1 = band
        self.vias.append((x0, y0, x1, y1, enclosure))
        reach = self.tracks.setdefault((net, y0, y1), [x0, x1])
        reach[0], reach[1] = min(reach[0], x0), max(reach[1], x1)


def unique(items):
    return list(dict.fromkeys(items))


def stack_order(nets):
    """Nets of a stack of tracks, the listed ones first, matched pairs side by side."""
    nets = unique(nets)
    ordered = [net for net in FIRST if net in nets] + [net for net in nets if net not in FIRST]
    for first, second in MATCHED:
        if first in ordered and second in ordered:
            ordered.remove(second)
            ordered.insert(ordered.index(first) + 1, second)
    return ordered


def stack(edge, nets, direction):
    """Bands of a stack of tracks from edge, going up (1) or down (-1)."""
    bands = {}
    for index, net in enumerate(nets):
        width = RAIL_TRACK if net in RAILS else TRACK
        if direction > 0:
            bands[net] = (edge, edge + width)
        else:
            bands[net] = (edge - width, edge)
        following = nets[index + 1] if index + 1 < len(nets) else None
        space = WIDE_SPACE if {net, following} & SENSITIVE else TRACK_SPACE
        if (net, following) in MATCHED and {net, following} & SENSITIVE:
            space = 2 * WIDE_SPACE
        edge += direction * (width + space)
    return bands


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


def take(name, flat=False):
    """The next unit of a device, with its nets: d g s b, or for a resistor bottom, top and body."""
    if name not in devices:
        fail(f"{name} is not in the device table")
    device = devices[name]
    index = device["placed"]
    if index == device["units"]:
        fail(f"{name}: more units placed than the table gives")
    device["placed"] += 1
    nets = list(device["nets"])
    if device["series"]:
        # unit k runs from node k to node k + 1, its ends swapped on odd units of a standing row
        nodes = [nets[0]] + [f"{name}_{k}" for k in range(1, device["units"])] + [nets[1]]
        ends = [nodes[index], nodes[index + 1]]
        nets = (ends if flat or index % 2 == 0 else ends[::-1]) + nets[2:]
    return {**device, "nets": nets, "index": index}


def inner(net):
    """A node inside a chain, joined on Metal1 to the neighbouring bar."""
    return net.rsplit("_", 1)[0] in SERIES


def build_mos(row):
    units = [take(name) for name in row.names]
    actives = [boxes(unit["cell"], "Activ")[0] for unit in units]
    lefts, row.extent = place_units([active.width() for active in actives])
    kinds = unique(unit["kind"] for unit in units)
    wells = unique(unit["nets"][3] for unit in units)
    if len(kinds) > 1 or (kinds == ["pmos"] and len(wells) > 1):
        fail(f"row {' '.join(row.names)}: mixes NMOS and PMOS or wells")
    row.well = wells[0] if kinds == ["pmos"] else None
    tallest = max(active.height() for active in actives)

    # source and drain tracks above the fingers, gate tracks below the gate straps
    diffusion_band = stack(tallest + 400, stack_order(net for unit in units for net in
                                                      (unit["nets"][0], unit["nets"][2])), 1)
    gate_band = stack(-965, stack_order(unit["nets"][1] for unit in units), -1)

    for unit, active, left in zip(units, actives, lefts):
        cell = unit["cell"]
        dx = left - active.left
        row.instances.append((cell, dx, 0))
        drain, gate, source, _ = unit["nets"]

        # stripes alternate source and drain, each carried up on Metal1 to its track
        stripes = [box for box in boxes(cell, "Metal1") if box.bottom >= active.bottom]
        for index, stripe in enumerate(stripes):
            net = source if index % 2 == 0 else drain
            centre = dx + stripe.center().x
            y0, y1 = diffusion_band[net]
            row.add("Metal1", dx + stripe.left, stripe.top, dx + stripe.right, y1)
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
    top_edge = max(y1 for _, y1 in diffusion_band.values())
    row.band = (bottom - 300, top_edge + 300)


def build_res(row, flat=False):
    units = [take(name, flat) for name in row.names]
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

    # first pins to tracks below, second pins above (flat: both below); chain nodes stay on Metal1
    first_nets = stack_order(unit["nets"][0] for unit in units if not inner(unit["nets"][0]))
    second_nets = stack_order(unit["nets"][1] for unit in units if not inner(unit["nets"][1]))
    if flat:
        first_nets, second_nets = stack_order(first_nets + second_nets), []
    below = stack(min(span.bottom for span in spans) - 500, first_nets, -1)
    above = stack(max(span.top for span in spans) + 500, second_nets, 1)

    heads = {}
    for unit, span, left in zip(units, spans, lefts):
        dx = left - span.left
        row.instances.append((unit["cell"], dx, rotation))
        bars = [box.transformed(turn).moved(dx, 0) for box in boxes(unit["cell"], "Metal1")]
        bars.sort(key=lambda box: box.left if flat else box.bottom)
        for pin, bar in enumerate(bars):
            net = unit["nets"][pin]
            if inner(net):
                heads.setdefault(net, []).append((unit["index"], bar))
                continue
            if flat or pin == 0:
                y0, y1 = below[net]
                row.add("Metal1", bar.left, bar.bottom, bar.right, y0)
            else:
                y0, y1 = above[net]
                row.add("Metal1", bar.left, bar.top, bar.right, y1)
            row.land(net, (y0, y1), bar.left, bar.right)
    mirror_matched(row, below)
    mirror_matched(row, above)

    # chain links between neighbouring bars
    for net, ends in heads.items():
        (first, left_bar), (second, right_bar) = sorted(ends, key=lambda end: end[1].left)
        if len(ends) != 2 or abs(first - second) != 1 or right_bar.left - left_bar.right > UNIT_GAP + 500:
            fail(f"chain node {net} does not join two neighbouring bars")
        row.add("Metal1", left_bar.left, left_bar.bottom, right_bar.right, left_bar.top)

    bands = list(below.values()) + list(above.values()) + [(span.bottom, span.top) for span in spans]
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
    row.well = row.names[0] if row.kind == "ntap" else None


rows = [Row(*entry) for entry in ROWS]
for row in rows:
    if row.kind == "mos":
        build_mos(row)
    elif row.kind in ("res", "res_flat"):
        build_res(row, flat=row.kind == "res_flat")
for name, device in devices.items():
    if device["placed"] != device["units"]:
        fail(f"{name}: {device['units'] - device['placed']} units not placed")

# rail taps span the widest row, a well of its own only the row below it
span = max(max(-row.extent[0], row.extent[1]) for row in rows if row.kind not in ("ptap", "ntap"))
for index, row in enumerate(rows):
    if row.kind in ("ptap", "ntap"):
        if row.names[0] in RAILS:
            build_tap(row, snap(2 * span + 2000))
        else:
            neighbour = rows[index - 1]
            build_tap(row, snap(2 * max(-neighbour.extent[0], neighbour.extent[1])))

# STACK
# Rows go up from y = 0, ROW_GAP apart.
y = 0
tracks = []                       # (net, y0, y1, x0, x1) in the top cell
for row in rows:
    if row.flip:
        row.band = (-row.band[1], -row.band[0])
    offset = y - row.band[0]
    place = pya.Trans(0, row.flip, 0, offset)
    for cell, dx, rotation in row.instances:
        top.insert(pya.CellInstArray(cell.cell_index(), place * pya.Trans(rotation, False, dx, 0)))
    for name, x0, y0, x1, y1 in row.shapes:
        box = pya.Box(x0, y0, x1, y1).transformed(place)
        rect(name, box.left, box.bottom, box.right, box.top)
    for x0, y0, x1, y1, enclosure in row.vias:
        box = pya.Box(x0, y0, x1, y1).transformed(place)
        vias("Via1", box.left, box.bottom, box.right, box.top, enclosure)
    for (net, y0, y1), (x0, x1) in row.tracks.items():
        box = pya.Box(x0, y0, x1, y1).transformed(place)
        tracks.append((net, box.bottom, box.top, x0, x1))
    row.band = (row.band[0] + offset, row.band[1] + offset)
    y = row.band[1] + ROW_GAP

# WELLS
# One NWell over each run of adjacent rows on the same well net, as wide as the widest of them.
group = []
for row in rows + [None]:
    if row is not None and row.well and (not group or group[0].well == row.well):
        group.append(row)
        continue
    if group:
        left = min(member.extent[0] for member in group) - 600
        right = max(member.extent[1] for member in group) + 600
        rect("NWell", left, group[0].band[0], right, group[-1].band[1])
        if not any(member.kind == "ntap" for member in group):
            fail(f"the {group[0].well} well at y = {group[0].band[0] / 1000:.1f} um has no tap")
    group = [row] if row is not None and row.well else []

# TRUNKS
# Slots are TRUNK_PITCH apart; a slot holds trunks of several nets where their heights do not meet.
# Matched trunks run over the same height.
trunks = {}
spans = {}
for net, y0, y1, x0, x1 in tracks:
    low, high, weight, count = spans.get(net, (y0, y1, 0, 0))
    spans[net] = (min(low, y0), max(high, y1), weight + x0 + x1, count + 2)
for net in spans:
    low, high, weight, count = spans[net]
    spans[net] = (low, max(high, low + 3000), weight / count)
for first, second in MATCHED:
    if first in spans and second in spans:
        low = min(spans[first][0], spans[second][0])
        high = max(spans[first][1], spans[second][1])
        spans[first], spans[second] = (low, high, spans[first][2]), (low, high, spans[second][2])

edge = span + 1000
for net, outside in RAIL_TRUNKS.items():
    x = edge + round(outside * 1000)
    trunks[net] = [(-x - RAIL_TRUNK // 2, -x + RAIL_TRUNK // 2), (x - RAIL_TRUNK // 2, x + RAIL_TRUNK // 2)]

taken = {}                        # slot -> [(low, high, sensitive)]


def free(slot, net):
    """The slot is empty over the net's height, and so are its GUARD neighbours where either net is sensitive."""
    low, high, _ = spans[net]
    if abs(slot) * TRUNK_PITCH + TRUNK >= edge:
        return False
    for near in range(slot - GUARD, slot + GUARD + 1):
        for other_low, other_high, sensitive in taken.get(near, []):
            meet = not (high + 1000 < other_low or other_high + 1000 < low)
            if meet and (near == slot or sensitive or net in SENSITIVE):
                return False
    return True


def claim(slot, net):
    taken.setdefault(slot, []).append((*spans[net][:2], net in SENSITIVE))
    x = slot * TRUNK_PITCH
    trunks[net] = [(x - TRUNK // 2, x + TRUNK // 2)]


partner = {first: second for first, second in MATCHED}
partner.update({second: first for first, second in MATCHED})
needed = [net for net in spans if net not in trunks
          and (net in PORTS or sum(track[0] == net for track in tracks) > 1)]
needed.sort(key=lambda net: (net not in FIRST and net not in partner, spans[net][0] - spans[net][1]))
for net in needed:
    if net in trunks:
        continue
    if net in partner and partner[net] in spans:
        other = partner[net]
        want = round(abs(spans[net][2] - spans[other][2]) / 2 / TRUNK_PITCH)
        sign = 1 if spans[net][2] >= spans[other][2] else -1
        for step in range(200):
            slot = max(1, want + (step + 1) // 2 * (1 if step % 2 else -1))
            if free(sign * slot, net) and free(-sign * slot, other):
                claim(sign * slot, net)
                claim(-sign * slot, other)
                break
        else:
            fail(f"no mirrored trunk slots for {net} and {other}")
        continue
    want = round(spans[net][2] / TRUNK_PITCH)
    for step in range(400):
        slot = want + (step + 1) // 2 * (1 if step % 2 else -1)
        if free(slot, net):
            claim(slot, net)
            break
    else:
        fail(f"no trunk slot for {net}")

# TRACKS
for net, y0, y1, x0, x1 in tracks:
    edges = [x for trunk in trunks.get(net, []) for x in trunk]
    rect("Metal2", min([x0] + edges), y0, max([x1] + edges), y1)
    for left, right in trunks.get(net, []):
        vias("Via2", left, y0, right, y1)

for net, pieces in trunks.items():
    low, high, _ = spans[net]
    for left, right in pieces:
        rect("Metal3", left, low, right, high)

    # port label on Metal3 at the top of the first trunk
    if net in PORTS:
        left, right = pieces[0]
        rect("Metal3.pin", left, high - 1000, right, high)
        top.shapes(layer["Metal3.pin"]).insert(pya.Text(net, pya.Trans((left + right) // 2, high - 500)))
missing = [net for net in PORTS if net not in trunks]
if missing:
    fail(f"ports without a trunk: {' '.join(missing)}")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"tia_input: {box.width():.2f} um x {box.height():.2f} um, written to {OUTPUT}")
