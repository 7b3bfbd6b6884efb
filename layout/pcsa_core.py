#!/usr/bin/env python3
#---------------------------------------------------------------------------
# pcsa_core.py  PCSA core layout from the kit's PCells
#---------------------------------------------------------------------------
"""python3 layout/pcsa_core.py [GDS] [--points] [--png]

Writes build/layout/pcsa_core.gds by default; --points lists the stub
positions in each channel instead, for writing the track table, and --png
redraws doc/pcsa_core_layout.png."""

import json
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "pcsa_core.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

#--- layers ------------------------------------------------------------------
ACTIV   = (1, 0)
POLY    = (5, 0)
M1      = (8, 0)
M1_TEXT = (8, 25)
M2      = (10, 0)
M3      = (30, 0)
NWELL   = (31, 0)
PSD     = (14, 0)

#--- dimensions (um) --------------------------------------------------------
GRID        = 0.005
PITCH       = 0.42   # Metal2 track pitch
M1_SPACE    = 0.18
M2_W        = 0.20
M3_W        = 0.20
M2_SPACE    = 0.21
M3_SPACE    = 0.21
M2_MIN_L    = 0.75   # 0.20 um wide, for the 0.144 um2 minimum area
TRACK_END   = 0.20   # Metal2 beyond the outermost via centre
STUB_W      = 0.16
VIA_PAD     = (0.29, 0.21)   # Metal1 pad of a Via1, x and y
PAD_Y       = 0.50   # gate contact centre beyond the Activ edge, clear of pSD
CLEAR       = 0.35   # device edge to the first track
GATE_CLEAR  = 0.40   # gate contact to the first track
TAP_GAP     = 0.40   # last track to a tap's Activ
TAP_H       = 1.0
WELL_MARGIN = 0.40
EDGE        = 1.2    # outermost device to the tap ends
SIDE_CONTACT = 0.26  # Activ edge to a gate contact beside it

#--- floorplan ----------------------------------------------------------------
# Taps, channels and rows from the bottom up. The SEN and LE buffers, the
# precharge release and the latch sit below the first stage, whose NMOS and
# PMOS rows face each other across one gate channel. The NOR gates and P5,
# P6 sit above, past the middle NWell tap.
STACK = [("tap", "ntap_low"), ("channel", "logic_p_sd"), ("row", "logic_p"),
         ("channel", "logic_gate"), ("row", "logic_n"), ("channel", "logic_n_sd"),
         ("tap", "ptap_low"), ("channel", "first_n_sd"), ("row", "first_n"),
         ("channel", "first_gate"), ("row", "first_p"), ("channel", "first_p_sd"),
         ("tap", "ntap_high"), ("channel", "s_p_sd"), ("row", "s_p"),
         ("channel", "s_gate"), ("row", "s_n"), ("channel", "s_n_sd"), ("tap", "ptap_high")]

# Row kind and which way its gates face
ROWS = {"logic_p": ("pmos", True), "logic_n": ("nmos", False),
        "first_n": ("nmos", True), "first_p": ("pmos", False),
        "s_p":     ("pmos", True), "s_n":     ("nmos", False)}

#--- placement ---------------------------------------------------------------
# Core rows hold mirror pairs (Q side, QB side, x of the inner Activ edge
# from the axis). N2 and N3 are split into single fingers (XN2.0 is the
# first finger of XN2), which alternate N2, N3, N2, N3 across the axis
# between the two bit-line switches. S0's devices are on the Q side, S1's on
# the QB side.
# Devices that share an x are abutted and share a source/drain stripe.
PAIRS = {
    "first_n": [("XN3.0", "XN2.1",  0.15), ("XN2.0", "XN3.1",  1.38), ("XNI0",  "XNI1",   2.61),
                ("XNQA",  "XNQBA",  3.94), ("XIQN",  "XIQBN",  5.66), ("XN6",   "XN7",    7.07),
                ("XN4",   "XN5",    8.28), ("XNQB",  "XNQBB",  9.86)],
    "first_p": [("XP2",   "XP3",    0.15), ("XP1",   "XP4",    1.87), ("XPS0",  "XPS1",   3.30),
                ("XPS0Q", "XPS1Q",  3.81), ("XIQP",  "XIQBP",  5.66), ("XP7",   "XP8",    7.07)],
    "s_p":     [("XP5",   "XP6",    0.20), ("XIS0Q", "XIS1Q",  5.00), ("XIS0P", "XIS1P",  5.51)],
    "s_n":     [("XIS0C", "XIS1C",  5.00), ("XIS0N", "XIS1N",  5.51)],
}

# Buffers and latch: x of the Activ's left side, left to right
LOGIC = {
    "logic_n": [("XSENBN", -9.60), ("XSENN", -8.04), ("XN1", -5.97),
                ("XRSTB", -3.90), ("XRSTA", -3.39), ("XKN2", -1.83), ("XOUTN", -0.41),
                ("XKN1", 1.15), ("XSETA", 2.77), ("XSETB", 3.28),
                ("XLEN", 4.84), ("XLEBN", 6.40), ("XSL1N", -13.20), ("XSL2N", -10.98)],
    "logic_p": [("XSENBP", -9.60), ("XSENP", -8.04), ("XKP2", -1.83), ("XOUTP", -0.41),
                ("XKP1", 1.15), ("XLEP", 4.84), ("XLEBP", 6.40), ("XSL1P", -12.93), ("XSL2P", -10.98)],
}

# Devices drawn the other way round from their side's default, so that a
# stripe meets its neighbour's
FLIP = {"XNI0", "XNI1", "XN6", "XN7", "XP7", "XP8", "XN4", "XN5", "XIS0N", "XIS1N",
        "XSETA", "XSETB", "XKN2", "XKP2", "XLEN", "XLEP"}

# Gate contact beside the Activ (in, out: toward or away from the axis;
# L, R: left, right) or at the finger nearest or farthest from the axis.
# The rest have it over the middle of the device.
CONTACT = {"XP5": "inner", "XP6": "inner", "XNQA": "inner", "XNQBA": "inner",
           "XP2": "outer", "XP3": "outer",
           "XPS0Q": "out", "XPS1Q": "out", "XIQP": "in", "XIQBP": "in", "XN6": "in", "XN7": "in", "XP7": "in", "XP8": "in",
           "XN4": "out", "XN5": "out",
           "XIS0Q": "in", "XIS1Q": "in", "XIS0P": "out", "XIS1P": "out",
           "XSENBN": "L", "XSENP": "L", "XN1": "L", "XRSTB": "L", "XRSTA": "R",
           "XKP2": "L", "XOUTP": "L", "XKP1": "L", "XSETA": "L", "XSETB": "R",
           "XLEP": "R", "XLEBN": "R", "XSL1N": "L", "XSL1P": "R", "XSL2P": "L"}

# Shared gates: poly runs straight across the gate channel, and only the
# first device has a contact.
BRIDGES = [("XIQP", "XIQN"), ("XIQBP", "XIQBN"), ("XIS0Q", "XIS0C"), ("XIS1Q", "XIS1C"),
           ("XIS0P", "XIS0N"), ("XIS1P", "XIS1N"),
           ("XSENBN", "XSENBP"), ("XSENP", "XSENN"), ("XKP2", "XKN2"), ("XOUTP", "XOUTN"),
           ("XKP1", "XKN1"), ("XLEP", "XLEN"), ("XLEBN", "XLEBP"), ("XSL2P", "XSL2N")]

# Stripes that leave through the gate channel. Facing stripes of one net
# are joined straight across it.
GATE_SIDE = {
    "XIQN": {"q_inv"}, "XIQP": {"q_inv"}, "XIQBN": {"qb_inv"}, "XIQBP": {"qb_inv"},
    "XN6": {"s0", "s0_tail"}, "XP7": {"s0", "s0_tail"}, "XN4": {"s0_tail"},
    "XN7": {"s1", "s1_tail"}, "XP8": {"s1", "s1_tail"}, "XN5": {"s1_tail"},
    "XIS0P": {"s0_inv"}, "XIS0N": {"s0_inv"}, "XIS0C": {"s0_inv"},
    "XIS1P": {"s1_inv"}, "XIS1N": {"s1_inv"}, "XIS1C": {"s1_inv"},
    "XSENBN": {"sen_b"}, "XSENBP": {"sen_b"}, "XSENN": {"sen_buf"}, "XSENP": {"sen_buf"},
    "XRSTA": {"hold_b"}, "XSETA": {"hold"}, "XKN2": {"hold_b"}, "XKP2": {"hold_b"},
    "XOUTN": {"DOUT"}, "XOUTP": {"DOUT"}, "XKN1": {"hold"}, "XKP1": {"hold"},
    "XLEN": {"le_buf"}, "XLEP": {"le_buf"}, "XLEBN": {"le_b"}, "XLEBP": {"le_b"},
    "XSL1N": {"sen_lb"}, "XSL1P": {"sen_lb"}, "XSL2N": {"sen_late"}, "XSL2P": {"sen_late"},
}

# Nets carried by a shared stripe of abutted devices only
SHARED = {"set_n", "reset_n", "s0_feed", "s1_feed", "s0_pre", "s1_pre"}
SPLIT = ("XN2", "XN3")

#--- wiring ------------------------------------------------------------------
# Tracks of each channel from the bottom up, Metal2 unless marked ~ for
# Metal1. Nets on one track must not overlap. Where q and qb (or s0 and s1)
# overlap in x, their tracks and neighbours are chosen so that the pairs
# load alike.
TRACKS = {
    "logic_p_sd": [],
    "logic_gate": [["q_inv", "hold", "qb_inv", "~le_b"], ["sen_b"], ["sen_late", "hold_b"], ["sen_buf"],
                   ["sen_lb", "le_buf"]],
    "logic_n_sd": [],
    "first_n_sd": [["bl_q"], ["q", "qb_pull"], [], ["qb", "q_pull"], ["blb_q"]],
    "first_gate": [["s0_inv", "~s0_tail", "q_inv", "sen_buf", "qb_inv", "~s1_tail", "s1_inv"], ["s1"], [], ["q"],
                   [], ["sen_late"], [], ["qb"], [], ["s0"]],
    "first_p_sd": [["q", "qb"], ["s0", "s1"]],
    "s_p_sd":     [["s0", "s1"]],
    "s_gate":     [["s0_inv", "s1_inv"], ["s0"], ["sen_b"], ["s1"]],
    "s_n_sd":     [],
}

# Metal3 verticals join a net's tracks across channels: x from the axis and
# the channels where each lands.
RISERS = {
    "sen_b":   [(-8.30, "logic_gate", "s_gate")],
    "sen_buf": [(-3.60, "logic_gate", "first_gate")],
    "sen_late": [(-10.40, "logic_gate", "first_gate")],
    "q_inv":   [(-5.40, "logic_gate", "first_gate")],
    "qb_inv":  [(5.40, "logic_gate", "first_gate")],
    "q":       [(-2.40, "first_n_sd", "first_gate", "first_p_sd")],
    "qb":      [(2.40, "first_n_sd", "first_gate", "first_p_sd")],
    "s0":      [(-4.40, "first_gate", "first_p_sd", "s_p_sd", "s_gate")],
    "s1":      [(4.40, "first_gate", "first_p_sd", "s_p_sd", "s_gate")],
    "s0_inv":  [(-9.00, "first_gate", "s_gate")],
    "s1_inv":  [(9.00, "first_gate", "s_gate")],
}


#--- netlist -----------------------------------------------------------------

def microns(text):
    return float(text.lower().rstrip("u"))


def read_devices():
    devices = {}
    for line in NETLIST.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        name, drain, gate, source, body, model = fields[:6]
        values = dict(field.split("=") for field in fields[6:])
        kind = "pmos" if "pmos" in model else "nmos"
        devices[name] = dict(kind=kind, d=drain, g=gate, s=source, w=microns(values["w"]),
                             l=microns(values["l"]), ng=int(values.get("ng", 1)))
    for name in SPLIT:
        device = devices.pop(name)
        for finger in range(device["ng"]):
            devices[f"{name}.{finger}"] = dict(device, w=device["w"] / device["ng"], ng=1)
    return devices


def variant(device):
    name = f"{device['kind']}_w{device['w']:g}_l{device['l']:g}_ng{device['ng']}"
    params = {"w": f"{device['w']:g}u", "l": f"{device['l']:g}u", "ng": str(device["ng"])}
    return name.replace(".", "p"), device["kind"], params


#--- PCells through KLayout ---------------------------------------------------

def draw_pcells(spec_path):
    """Runs inside KLayout: one static cell per variant, named as asked."""
    import pya
    spec = json.loads(Path(spec_path).read_text())
    layout = pya.Layout()
    for name, pcell, params in spec["cells"]:
        variant_cell = layout.create_cell(pcell, "SG13_dev", params)
        static = layout.cell(layout.convert_cell_to_static(variant_cell.cell_index()))
        layout.delete_cell(variant_cell.cell_index())
        static.name = name
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(spec["gds"], options)


def pcells(cells, gds):
    spec = gds.with_suffix(".json")
    spec.write_text(json.dumps({"cells": cells, "gds": str(gds)}))
    # The kit's PCell library writes and deletes fixed file names in the
    # temporary folder, so two builds at once (sign-off builds each layout
    # fault) would race without a folder of their own.
    with tempfile.TemporaryDirectory() as private:
        environment = dict(os.environ, KLAYOUT_PATH=str(KIT), TMPDIR=private)
        subprocess.run(["klayout", "-zz", "-r", __file__, "-rd", f"spec={spec}"],
                       check=True, env=environment, timeout=600)


#--- geometry of one device ---------------------------------------------------

def outline(cell):
    """Activ box, S/D stripe centres and gate fingers in the cell's frame."""
    def boxes(layer):
        found = set()
        for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
        return sorted(found)
    activ = boxes(ACTIV)
    box = (min(b[0] for b in activ), min(b[1] for b in activ),
           max(b[2] for b in activ), max(b[3] for b in activ))
    stripes = sorted({round((b[0] + b[2]) / 2, 3) for b in boxes(M1)})
    fingers = sorted({(b[0], b[2]) for b in boxes(POLY)})
    return box, stripes, fingers


class Placed:
    """One device at (x, edge): x is its Activ's left side, edge its gate-side edge."""

    def __init__(self, name, row, device, shape, x, edge, gate_up, mirror):
        box, stripes, fingers = shape
        width, height = box[2] - box[0], box[3] - box[1]
        self.name, self.row, self.device = name, row, device
        self.gate_up, self.mirror = gate_up, mirror
        self.x0, self.x1 = x, x + width
        self.y0 = edge - height if gate_up else edge
        self.y1 = self.y0 + height
        self.ox = x + box[2] if mirror else x - box[0]
        self.oy = self.y0 - box[1]
        self.stripes = [self.map_x(cx) for cx in stripes]
        self.fingers = sorted(tuple(sorted((self.map_x(a), self.map_x(b)))) for a, b in fingers)
        self.centre = (self.x0 + self.x1) / 2
        self.contact = self.centre
        side = CONTACT.get(name)
        left_half = self.x1 <= 0.0
        if side in ("inner", "outer"):
            pick = min if side == "inner" else max
            finger = pick(self.fingers, key=lambda finger: abs(finger[0] + finger[1]))
            self.contact = round((finger[0] + finger[1]) / 2, 3)
        elif side:
            to_right = {"L": False, "R": True, "in": left_half, "out": not left_half}[side]
            self.contact = round(self.x1 + SIDE_CONTACT if to_right else self.x0 - SIDE_CONTACT, 3)
        self.gate_edge = self.y1 if gate_up else self.y0
        self.sd_edge = self.y0 if gate_up else self.y1
        self.pad = self.gate_edge + PAD_Y if gate_up else self.gate_edge - PAD_Y

    def map_x(self, local):
        return self.ox - local if self.mirror else self.ox + local

    def terminal(self, column):
        return self.device["s"] if column % 2 == 0 else self.device["d"]


#--- picture -------------------------------------------------------------------

PICTURE = [(NWELL, "#d8d8a0"), (ACTIV, "#3c9a3c"), (POLY, "#c83232"), (M1, "#3c64c8"),
           (M2, "#9a5ac8"), (M3, "#e08c28")]


def render(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(2.0 + 6.0 * (x1 - x0) / (y1 - y0), 7.0))
    for layer, colour in PICTURE:
        shapes = [polygon.points for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))
    for label in cell.get_labels(depth=0):
        axes.annotate(label.text, label.origin, fontsize=6, ha="center", va="center")
    axes.autoscale()
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("pcsa_core: NWell, Activ, GatPoly, Metal1, Metal2, Metal3", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


#--- checks of the drawn wiring -------------------------------------------------

def spacing_problems(rectangles, space, what):
    """Pairs of rectangles of different nets closer than space."""
    problems = []
    ordered = sorted(rectangles, key=lambda item: item[0])
    for index, (x0, y0, x1, y1, net) in enumerate(ordered):
        for u0, v0, u1, v1, other in ordered[index + 1:]:
            if u0 >= x1 + space:
                break
            if other == net:
                continue
            dx = max(0.0, u0 - x1, x0 - u1)
            dy = max(0.0, v0 - y1, y0 - v1)
            if dx < space - 1e-6 and dy < space - 1e-6:
                problems.append(f"{what}: {net} and {other} closer than {space} um "
                                f"near ({(x0 + x1) / 2:.2f}, {(y0 + y1) / 2:.2f})")
    return problems


#--- drawing -------------------------------------------------------------------

def main():
    import gdstk
    paths = [arg for arg in sys.argv[1:] if not arg.startswith("--")]
    out = Path(paths[0]) if paths else ROOT / "build" / "layout" / "pcsa_core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    devices = read_devices()

    #--- PCells --------------------------------------------------------------------
    vias = {"via_poly": ("GatPoly", "Metal1"), "via_m1": ("Metal1", "Metal2"),
            "via_m2": ("Metal2", "Metal3"), "via_m13": ("Metal1", "Metal3")}
    cells = {variant(device)[0]: variant(device) for device in devices.values()}
    for name, (bottom, top) in vias.items():
        cells[name] = (name, "via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1})
    device_gds = out.parent / "pcsa_core_devices.gds"
    pcells(list(cells.values()), device_gds)
    parts = {cell.name: cell for cell in gdstk.read_gds(str(device_gds)).cells}
    shapes = {name: outline(parts[variant(device)[0]]) for name, device in devices.items()}

    def width(name):
        if not name:
            return 0.0
        box = shapes[name][0]
        return box[2] - box[0]

    def height(name):
        box = shapes[name][0]
        return box[3] - box[1]

    #--- x positions ---------------------------------------------------------------
    placements = []   # (row, name, x of the Activ's left side, mirrored)
    for row, table in PAIRS.items():
        for left, right, inner in table:
            placements.append((row, left, -inner - width(left), True))
            placements.append((row, right, inner, False))
    for row, table in LOGIC.items():
        for name, x in table:
            placements.append((row, name, x, False))

    placed_names = sorted(entry[1] for entry in placements)
    if placed_names != sorted(devices):
        sys.exit("the placement tables do not list every device of the netlist exactly once")
    for row, name, _, _ in placements:
        if devices[name]["kind"] != ROWS[row][0]:
            sys.exit(f"{name} is a {devices[name]['kind']} in the {ROWS[row][0]} row {row}")

    #--- rows, channels and taps, bottom to top -----------------------------------------
    def tallest(row):
        return max(height(entry[1]) for entry in placements if entry[0] == row)

    def facing(index, upward):
        """What the item beside STACK[index] shows it: tap, gates or sd."""
        kind, name = STACK[index]
        if kind == "tap":
            return "tap"
        gate_up = ROWS[name][1]
        return "gates" if gate_up != upward else "sd"

    CLEARANCE = {"tap": TAP_GAP, "sd": CLEAR, "gates": PAD_Y + GATE_CLEAR}
    rows, level, tap_y = {}, {}, {}
    y = 0.0
    for index, (kind, name) in enumerate(STACK):
        if kind == "tap":
            tap_y[name] = y
            y += TAP_H
        elif kind == "row":
            gate_up = ROWS[name][1]
            rows[name] = y + tallest(name) if gate_up else y
            y += tallest(name)
        else:
            start = y + CLEARANCE[facing(index - 1, False)]
            count = max(len(TRACKS[name]), 1)
            level[name] = [start + k * PITCH for k in range(count)]
            y = start + (count - 1) * PITCH + CLEARANCE[facing(index + 1, True)]

    def channel_beside(row, upward):
        index = STACK.index(("row", row))
        return STACK[index + (1 if upward else -1)][1]

    def tap_beyond(channel, upward):
        index = STACK.index(("channel", channel))
        kind, name = STACK[index + (1 if upward else -1)]
        return name if kind == "tap" else None

    placed = []
    for row, name, x, mirror in placements:
        gate_up = ROWS[row][1]
        placed.append(Placed(name, row, devices[name], shapes[name], round(x, 3), rows[row],
                             gate_up, mirror != (name in FLIP)))
    by_name = {part.name: part for part in placed}

    half = max(max(abs(part.x0), abs(part.x1)) for part in placed) + EDGE
    half = round(half + 0.005, 2)
    straps = [(kind, x) for kind, inset in (("ptap", 0.6), ("ntap", 1.2))
              for x in (-half + inset, half - inset)]

    #--- connection points ---------------------------------------------------------------
    # points[channel][net] = x of every stub that ends on the net's tracks
    points = {channel: {} for channel in TRACKS}
    shared_at = {}
    bridged = {second for _, second in BRIDGES}
    gate_stripes = []   # (part, x, net) that leave through the gate channel
    for part in placed:
        gate_up = part.gate_up
        sd_channel = channel_beside(part.row, not gate_up)
        gate_channel = channel_beside(part.row, gate_up)
        for column, x in enumerate(part.stripes):
            net = part.terminal(column)
            if net in SHARED:
                shared_at.setdefault(net, set()).add((part.row, round(x, 3)))
            elif net in ("VDD", "VSS"):
                if not tap_beyond(sd_channel, not gate_up):
                    sys.exit(f"{part.name}: {net} has no tap beyond {sd_channel}")
            elif net in GATE_SIDE.get(part.name, ()):
                points[gate_channel].setdefault(net, []).append(x)
                gate_stripes.append((part, x, net))
            else:
                points[sd_channel].setdefault(net, []).append(x)
        if part.name not in bridged:
            points[gate_channel].setdefault(part.device["g"], []).append(part.contact)
    for net, places in shared_at.items():
        if len(places) != 1:
            sys.exit(f"{net} is not one shared stripe: {sorted(places)}")

    # Facing stripes of one net, joined straight across the gate channel
    strap_pairs, strapped = [], set()
    for index, (part, x, net) in enumerate(gate_stripes):
        for other, u, other_net in gate_stripes[index + 1:]:
            if other_net == net and other.row != part.row and abs(u - x) < 0.05 and \
                    channel_beside(part.row, part.gate_up) == channel_beside(other.row, other.gate_up):
                strap_pairs.append((part, x, other, u, net))
                strapped.update({(part.name, x), (other.name, u)})

    channels_of = {}
    for channel, nets in points.items():
        for net in nets:
            channels_of.setdefault(net, []).append(channel)
    risers = []   # (net, x, channels)
    for net, entries in RISERS.items():
        for x, *served in entries:
            missing = [channel for channel in served if channel not in channels_of.get(net, [])]
            if missing:
                sys.exit(f"riser of {net} at {x}: no stub of {net} in {', '.join(missing)}")
            risers.append((net, x, served))
            for channel in served:
                points[channel][net].append(x)

    if "--points" in sys.argv:
        for channel, nets in points.items():
            for net, xs in sorted(nets.items(), key=lambda item: min(item[1])):
                print(f"{channel:12s} {net:8s} " + " ".join(f"{x:6.2f}" for x in sorted(set(xs))))
        return

    def bare(name):
        return name.lstrip("~")

    problems = []
    for net, found in sorted(channels_of.items()):
        groups = {channel: {channel} for channel in found}
        for riser_net, _, served in risers:
            if riser_net == net and served:
                merged = set().union(*(groups[channel] for channel in served))
                for channel in merged:
                    groups[channel] = merged
        if len(found) > 1 and len({id(group) for group in groups.values()}) > 1:
            problems.append(f"{net}: in {', '.join(found)} and not joined by risers")
    for channel, nets in points.items():
        assigned = [bare(net) for track in TRACKS[channel] for net in track]
        for net, xs in sorted(nets.items(), key=lambda item: min(item[1])):
            direct = max(xs) - min(xs) < 0.05 and len(channels_of[net]) == 1
            if net not in assigned and not direct:
                problems.append(f"{channel}: {net} {min(xs):.2f} .. {max(xs):.2f} has no track")
    if problems:
        sys.exit("\n".join(problems))

    #--- tracks -------------------------------------------------------------------------
    track_y, track_boxes, metal1_tracks = {}, [], []
    for channel, tracks in TRACKS.items():
        for index, names in enumerate(tracks):
            for name in names:
                net = bare(name)
                if net not in points[channel]:
                    problems.append(f"{channel}: {net} has a track but no stub")
                    continue
                xs = points[channel][net]
                y = level[channel][index]
                if name.startswith("~"):
                    metal1_tracks.append((min(xs) - STUB_W / 2, y - STUB_W / 2,
                                          max(xs) + STUB_W / 2, y + STUB_W / 2, net))
                    track_y.setdefault((channel, net), []).append((y, M1))
                    continue
                middle, length = (min(xs) + max(xs)) / 2, max(max(xs) - min(xs) + 2 * TRACK_END, M2_MIN_L)
                track_boxes.append((middle - length / 2, y - M2_W / 2, middle + length / 2, y + M2_W / 2, net))
                track_y.setdefault((channel, net), []).append((y, M2))
    problems += spacing_problems(track_boxes, M2_SPACE, "Metal2")
    riser_boxes = []
    for net, x, served in risers:
        ys = [y for channel in served for y, metal in track_y[(channel, net)] if metal == M2]
        riser_boxes.append((x - 0.145, min(ys) - 0.1, x + 0.145, max(ys) + 0.1, net))
    for kind, x in straps:
        riser_boxes.append((x - 0.145, -1.0, x + 0.145, 1000.0, "VSS" if kind == "ptap" else "VDD"))
    problems += spacing_problems(riser_boxes, M3_SPACE, "Metal3")
    if problems:
        sys.exit("\n".join(problems))

    #--- taps ------------------------------------------------------------------------------
    tap_cells = {kind: (f"{kind}_w{2 * half:g}".replace(".", "p"), kind,
                        {"w": f"{2 * half:.2f}u", "l": f"{TAP_H:g}u"})
                 for kind in ("ptap1", "ntap1")}
    tap_gds = out.parent / "pcsa_core_taps.gds"
    pcells(list(tap_cells.values()), tap_gds)
    for cell in gdstk.read_gds(str(tap_gds)).cells:
        parts[cell.name] = cell

    #--- drawing ---------------------------------------------------------------------------
    library = gdstk.Library("pcsa_core", unit=1e-6, precision=1e-9)
    top = library.new_cell("pcsa_core")

    def box(layer, x0, y0, x1, y1):
        (x0, x1), (y0, y1) = sorted((x0, x1)), sorted((y0, y1))
        x0, y0, x1, y1 = (round(value / GRID) * GRID for value in (x0, y0, x1, y1))
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def place(name, x, y, mirror=False):
        top.add(gdstk.Reference(parts[name], (x, y), rotation=math.pi if mirror else 0,
                                x_reflection=mirror))

    stubs, metal1, vias_at = {}, [], {}
    def stub(net, x, y0, y1, half_width=STUB_W / 2):
        box(M1, x - half_width, y0, x + half_width, y1)
        metal1.append((x - half_width, min(y0, y1), x + half_width, max(y0, y1), net))
        stubs.setdefault(net, []).append((x, (y0 + y1) / 2))

    # A net with all its stubs at one x needs no track: they meet mid-channel.
    direct_y = {channel: level[channel][len(level[channel]) // 2] for channel in level}

    def via(net, x, y):
        # Two stubs of one net that land close together share one via.
        near = [other for other in vias_at.setdefault((net, y), []) if abs(other - x) < 0.5]
        if near:
            box(M1, min(x, near[0]) - STUB_W / 2, y - 0.08, max(x, near[0]) + STUB_W / 2, y + 0.08)
            metal1.append((min(x, near[0]) - STUB_W / 2, y - 0.08, max(x, near[0]) + STUB_W / 2, y + 0.08, net))
            return
        vias_at[(net, y)].append(x)
        place("via_m1", x, y)
        metal1.append((x - VIA_PAD[0] / 2, y - VIA_PAD[1] / 2, x + VIA_PAD[0] / 2, y + VIA_PAD[1] / 2, net))

    def drop(net, x, start, channel, reach=True):
        """Stub from start to the net's tracks in channel, with a via on each Metal2 one."""
        ys = track_y.get((channel, net))
        if not ys:
            if reach:
                stub(net, x, start, direct_y[channel])
            return
        if reach:
            stub(net, x, start, max((y for y, _ in ys), key=lambda y: abs(y - start)))
        for y, metal in ys:
            if metal == M2:
                via(net, x, y)

    for name, y in tap_y.items():
        kind = "ntap1" if name.startswith("ntap") else "ptap1"
        place(tap_cells[kind][0], -half, y)

    # straps across gate channels
    for part, x, other, u, net in strap_pairs:
        inward = 0.1 if part.gate_up else -0.1
        other_inward = 0.1 if other.gate_up else -0.1
        low, high = min(x, u), max(x, u)
        box(M1, low - STUB_W / 2, part.gate_edge - inward, high + STUB_W / 2, other.gate_edge - other_inward)
        metal1.append((low - STUB_W / 2, min(part.gate_edge, other.gate_edge),
                       high + STUB_W / 2, max(part.gate_edge, other.gate_edge), net))
        stubs.setdefault(net, []).append(((x + u) / 2, (part.gate_edge + other.gate_edge) / 2))

    firsts = {first: second for first, second in BRIDGES}
    for part in placed:
        gate_up = part.gate_up
        sd_channel = channel_beside(part.row, not gate_up)
        gate_channel = channel_beside(part.row, gate_up)
        place(variant(part.device)[0], part.ox, part.oy, part.mirror)

        # source and drain stubs
        inward = 0.1 if gate_up else -0.1
        for column, x in enumerate(part.stripes):
            net = part.terminal(column)
            if net in SHARED:
                continue
            if net in ("VDD", "VSS"):
                tap = tap_beyond(sd_channel, not gate_up)
                stub(net, x, part.sd_edge + inward, tap_y[tap] + TAP_H / 2)
            elif net in GATE_SIDE.get(part.name, ()):
                drop(net, x, part.gate_edge - inward, gate_channel, (part.name, x) not in strapped)
            else:
                drop(net, x, part.sd_edge + inward, sd_channel)

        # gate fingers, bar and contact
        gate_edge, pad = part.gate_edge, part.pad
        if part.name in bridged:
            for x0, x1 in part.fingers:
                box(POLY, x0, gate_edge, x1, pad)
            if len(part.fingers) > 1:
                box(POLY, part.fingers[0][0], pad - 0.15, part.fingers[-1][1], pad + 0.15)
            continue
        for x0, x1 in part.fingers:
            box(POLY, x0, gate_edge, x1, pad)

        # A shared gate widens to both fingers only past both pads, clear of the Activ.
        if part.name in firsts:
            partner = by_name[firsts[part.name]]
            for x0, x1 in part.fingers:
                for u0, u1 in partner.fingers:
                    if abs((x0 + x1) - (u0 + u1)) < 0.1:
                        box(POLY, min(x0, u0), pad, max(x1, u1), partner.pad)
        box(POLY, min(part.fingers[0][0], part.contact - 0.15), pad - 0.15,
            max(part.fingers[-1][1], part.contact + 0.15), pad + 0.15)
        place("via_poly", part.contact, pad)
        metal1.append((part.contact - 0.13, pad - 0.08, part.contact + 0.13, pad + 0.08, part.device["g"]))
        drop(part.device["g"], part.contact, pad, gate_channel)

    for x0, y0, x1, y1, net in metal1_tracks:
        box(M1, x0, y0, x1, y1)
    problems += spacing_problems(metal1 + metal1_tracks, M1_SPACE, "Metal1")
    if problems:
        sys.exit("\n".join(problems))

    # Metal2 tracks and Metal3 risers
    for x0, y0, x1, y1, _ in track_boxes:
        box(M2, x0, y0, x1, y1)
    for net, x, served in risers:
        ys = [y for channel in served for y, metal in track_y[(channel, net)] if metal == M2]
        for y in ys:
            place("via_m2", x, y)
        box(M3, x - M3_W / 2, min(ys) - 0.1, x + M3_W / 2, max(ys) + 0.1)

    # Supply straps at both ends join the taps of each kind.
    for kind, x in straps:
        ys = [y + TAP_H / 2 for name, y in tap_y.items() if name.startswith(kind)]
        for y in ys:
            place("via_m13", x, y)
            box(M2, x - M2_MIN_L / 2, y - M2_W / 2, x + M2_MIN_L / 2, y + M2_W / 2)
        box(M3, x - M3_W / 2, min(ys) - 0.1, x + M3_W / 2, max(ys) + 0.1)

    # NWell over each PMOS row and the NWell tap beside it
    for row, (kind, gate_up) in ROWS.items():
        if kind != "pmos":
            continue
        members = [part for part in placed if part.row == row]
        low = min(part.y0 for part in members) - WELL_MARGIN
        high = max(part.y1 for part in members) + WELL_MARGIN
        tap = tap_beyond(channel_beside(row, not gate_up), not gate_up)
        low, high = min(low, tap_y[tap]), max(high, tap_y[tap] + TAP_H)
        box(NWELL, -half, low, half, high)
        box(PSD, min(part.x0 for part in members) - 0.3, min(part.y0 for part in members) - 0.3,
            max(part.x1 for part in members) + 0.3, max(part.y1 for part in members) + 0.3)

    #--- labels ----------------------------------------------------------------------------
    for net in ("SEN", "LE", "BL", "BLB", "SL", "DOUT", "q", "qb", "s0", "s1"):
        x, y = stubs[net][0]
        top.add(gdstk.Label(net, (x, y), layer=M1_TEXT[0], texttype=M1_TEXT[1]))
    x, y = stubs["sen_buf"][0]
    top.add(gdstk.Label("SEN_BUF", (x, y), layer=M1_TEXT[0], texttype=M1_TEXT[1]))
    for net, tap in (("VDD", "ntap_high"), ("VSS", "ptap_low")):
        top.add(gdstk.Label(net, (0.0, tap_y[tap] + TAP_H / 2), layer=M1_TEXT[0], texttype=M1_TEXT[1]))

    library.add(*top.dependencies(True))
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    if "--png" in sys.argv:
        render(top, ROOT / "doc" / "pcsa_core_layout.png")
    print(f"width_um = {x1 - x0:.2f}")
    print(f"height_um = {y1 - y0:.2f}")
    print(f"area_um2 = {(x1 - x0) * (y1 - y0):.1f}")


if "spec" in globals():
    draw_pcells(globals()["spec"])
elif __name__ == "__main__":
    main()
