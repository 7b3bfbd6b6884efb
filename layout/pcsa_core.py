#!/usr/bin/env python3
#---------------------------------------------------------------------------
# pcsa_core.py  PCSA core layout from the kit's PCells
#---------------------------------------------------------------------------
"""python3 layout/pcsa_core.py [GDS] [--points]

Writes build/layout/pcsa_core.gds by default; --points lists the stub
positions in each channel instead, for writing the track table."""

import json
import math
import os
import subprocess
import sys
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
PITCH       = 0.50   # Metal2 track pitch
M2_W        = 0.20
M3_W        = 0.20
M2_SPACE    = 0.21
M2_MIN_L    = 0.75   # 0.20 um wide, for the 0.144 um2 minimum area
TRACK_END   = 0.20   # Metal2 beyond the outermost via centre
RISER_PITCH = 0.60
STUB_W      = 0.16
PAD_Y       = 0.50   # gate contact centre beyond the Activ edge, clear of pSD
CLEAR       = 0.45   # device edge or gate contact to the first track
TAP_GAP     = 0.50   # last track to a tap's Activ
TAP_H       = 1.0

#--- placement ---------------------------------------------------------------
# Core rows hold the Q side on the left and its mirror on the right, listed
# from the axis outward with the gap (um) before each device. N2 and N3 are
# split into single fingers (XN2.0 is the first finger of XN2), which
# alternate N2, N3, N2, N3 across the axis between two dummies.
CORE_N = [("XN3.0", "XN2.1", 0.35), ("XN2.0", "XN3.1", 0.40), ("dummy", "dummy", 0.40),
          ("XNQA", "XNQBA", 0.60), ("XIQN", "XIQBN", 0.60), ("XNQB", "XNQBB", 0.60),
          ("XN4", "XN5", 0.60), ("XN6", "XN7", 0.60), ("XIS0N", "XIS1N", 0.60),
          ("XIS0C", "XIS1C", 0.60)]
CORE_P = [("XP5", "XP6", 0.40), ("XP2", "XP3", 0.60), ("XP1", "XP4", 0.60),
          ("XIQP", "XIQBP", 0.60), ("XPS0", "XPS1", 0.60), ("XP7", "XP8", 0.60),
          ("XIS0P", "XIS1P", 0.60), ("XIS0Q", "XIS1Q", 0.60)]

# Buffers and latch, as columns that share one gate contact (NMOS, PMOS),
# left to right.
LOGIC = [("XSENBN", "XSENBP"), ("XSENN", "XSENP"), ("XN1", None),
         ("XRSTB", None), ("XRSTA", None), ("XKN1", "XKP1"), ("XOUTN", "XOUTP"),
         ("XKN2", "XKP2"), ("XSETA", None), ("XSETB", None),
         ("XLEBN", "XLEBP"), ("XLEN", "XLEP")]
LOGIC_GAP = 0.50
SPLIT = ("XN2", "XN3")

#--- wiring ------------------------------------------------------------------
# Channels, bottom to top. Each lists its Metal2 tracks from the row
# outward, and nets on one track must not overlap. The core's tracks are
# mirror images about the axis, and each track next to q's has its mirror
# next to qb's (likewise s0 and s1), so the pairs load alike. sen_b runs
# twice in the P gate channel for that reason.
TRACKS = {
    "logic_n_sd":  [["sen_b", "set_n", "le_b", "le_buf"], ["sen_buf", "DOUT"],
                    ["reset_n", "hold"], ["hold_b"]],
    "logic_gate":  [["q_inv", "hold", "qb_inv"], ["sen_b", "le_b"], ["sen_buf"], ["hold_b"],
                    ["le_buf"]],
    "logic_p_sd":  [["sen_b", "hold_b", "le_b", "le_buf"], ["sen_buf", "DOUT"], ["hold"]],
    "core_p_sd":   [["s0", "s1"],
                    ["s0_feed", "s0_tail", "q_inv", "q", "qb", "qb_inv", "s1_tail", "s1_feed"],
                    ["s0_inv", "s1_inv"]],
    "core_p_gate": [["sen_buf"], ["sen_b"], [], ["s0"], ["q", "qb"], ["s1"], [], ["sen_b"]],
    "core_n_gate": [["s0_inv", "s1_inv"], ["q_inv", "qb_inv"], ["sen_b"], [], ["s0"], ["q"],
                    ["qb"], ["s1"], []],
    "core_n_sd":   [["s0_inv", "s0", "q_pull", "qb_pull", "s1", "s1_inv"],
                    ["BLB"], ["qb"], ["q"], ["BL"],
                    ["s0_tail", "q_inv", "qb_inv", "s1_tail"]],
}

# Metal3 verticals join a net's tracks across channels (x from the axis).
# The SEN nets rise beside the axis, between P5 and P6.
RISERS = {"s0_inv": -14.0, "s0": -12.6, "s0_tail": -11.0, "q_inv": -9.4, "sen_b": -0.35,
          "q": -6.5, "sen_buf": 0.35, "DOUT": 1.43, "hold": 2.2, "hold_b": 2.9,
          "qb": 6.5, "le_b": 7.4, "le_buf": 8.5, "qb_inv": 9.4, "s1_tail": 11.0,
          "s1": 12.6, "s1_inv": 14.0}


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
    pair = devices["XN2.0"]
    devices["dummy"] = dict(pair, d="VSS", g="VSS", s="VSS")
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
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT))
    subprocess.run(["klayout", "-zz", "-r", __file__, "-rd", f"spec={spec}"],
                   check=True, env=environment, timeout=600)


#--- geometry of one device ---------------------------------------------------

def outline(cell):
    """Activ box, S/D stripe centres and gate fingers in the cell's frame."""
    import gdstk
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

    def __init__(self, name, device, shape, x, edge, gate_up, mirror):
        box, stripes, fingers = shape
        width, height = box[2] - box[0], box[3] - box[1]
        self.name, self.device = name, device
        self.gate_up, self.mirror = gate_up, mirror
        self.x0, self.x1 = x, x + width
        self.y0 = edge - height if gate_up else edge
        self.y1 = self.y0 + height
        self.ox = x + box[2] if mirror else x - box[0]
        self.oy = self.y0 - box[1]
        self.stripes = [self.map_x(cx) for cx in stripes]
        self.fingers = sorted(tuple(sorted((self.map_x(a), self.map_x(b)))) for a, b in fingers)
        self.centre = (self.x0 + self.x1) / 2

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
    figure, axes = plt.subplots(figsize=(6, 6))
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
    figure.savefig(path, dpi=110)
    plt.close(figure)


#--- drawing -------------------------------------------------------------------

def channel_tracks(start, count, step):
    """Track heights from start, one pitch apart, and the far edge."""
    ys = [start + step * k * PITCH for k in range(count)]
    return ys, start + step * (count - 1) * PITCH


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
    column_x = {}
    for row, table in (("core_n", CORE_N), ("core_p", CORE_P)):
        edge = 0.0
        for left, right, gap in table:
            start = edge + gap
            column_x[(row, left, "L")] = -start - width(left)
            column_x[(row, right, "R")] = start
            edge = start + width(left)
    spans = [max(width(n), width(p)) for n, p in LOGIC]
    edge = -(sum(spans) + LOGIC_GAP * (len(LOGIC) - 1)) / 2
    for (n, p), span in zip(LOGIC, spans):
        for row, name in (("logic_n", n), ("logic_p", p)):
            if name:
                column_x[(row, name, "")] = edge + (span - width(name)) / 2
        edge += span + LOGIC_GAP

    placed_names = sorted(key[1] for key in column_x if key[1] != "dummy")
    if placed_names != sorted(name for name in devices if name != "dummy"):
        sys.exit("the placement tables do not list every device of the netlist exactly once")

    #--- rows and channels, bottom to top ----------------------------------------------
    rows = {}   # row -> (gate-side edge, gates up, S/D channel, gate channel)
    level = {}  # channel -> track heights
    tap_y = {"ptap_low": 0.0}

    def tallest(row):
        return max(height(key[1]) for key in column_x if key[0] == row)

    ys, far = channel_tracks(0.0, len(TRACKS["logic_n_sd"]), -1)
    base = TAP_H + TAP_GAP - far + CLEAR
    level["logic_n_sd"] = [base - CLEAR + y for y in ys]
    edge = base + tallest("logic_n")
    rows["logic_n"] = (edge, True, "logic_n_sd", "logic_gate")
    ys, far = channel_tracks(edge + PAD_Y + CLEAR, len(TRACKS["logic_gate"]), 1)
    level["logic_gate"] = ys
    edge = far + CLEAR + PAD_Y
    rows["logic_p"] = (edge, False, "logic_p_sd", "logic_gate")
    ys, far = channel_tracks(edge + tallest("logic_p") + CLEAR, len(TRACKS["logic_p_sd"]), 1)
    level["logic_p_sd"] = ys
    tap_y["ntap"] = far + TAP_GAP
    ys, far = channel_tracks(0.0, len(TRACKS["core_p_sd"]), -1)
    base = tap_y["ntap"] + TAP_H + TAP_GAP - far + CLEAR
    level["core_p_sd"] = [base - CLEAR + y for y in ys]
    edge = base + tallest("core_p")
    rows["core_p"] = (edge, True, "core_p_sd", "core_p_gate")
    ys, far = channel_tracks(edge + PAD_Y + CLEAR, len(TRACKS["core_p_gate"]), 1)
    level["core_p_gate"] = ys
    ys, far = channel_tracks(far + PITCH, len(TRACKS["core_n_gate"]), 1)
    level["core_n_gate"] = ys[::-1]
    edge = far + CLEAR + PAD_Y
    rows["core_n"] = (edge, False, "core_n_sd", "core_n_gate")
    ys, far = channel_tracks(edge + tallest("core_n") + CLEAR, len(TRACKS["core_n_sd"]), 1)
    level["core_n_sd"] = ys
    tap_y["ptap_high"] = far + TAP_GAP

    placed = []
    for (row, name, side), x in column_x.items():
        x = round(x, 2)
        edge, gate_up, _, _ = rows[row]
        placed.append((row, Placed(name, devices[name], shapes[name], x, edge, gate_up, side == "L")))

    #--- connection points ---------------------------------------------------------------
    # points[channel][net] = x of every stub that ends on the net's track
    points = {channel: {} for channel in TRACKS}
    power = []   # (x, from y, tap) for stubs that run to a tap
    gates = []   # (placed, pad y)
    tap_of = {"logic_n": "ptap_low", "logic_p": "ntap", "core_p": "ntap", "core_n": "ptap_high"}
    for row, part in placed:
        edge, gate_up, sd_channel, gate_channel = rows[row]
        for column, x in enumerate(part.stripes):
            net = part.terminal(column)
            if net in ("VDD", "VSS"):
                power.append((part, x, tap_of[row]))
            else:
                points[sd_channel].setdefault(net, []).append(x)
        pad = edge + PAD_Y if gate_up else edge - PAD_Y
        gates.append((part, pad))
        if part.name != "dummy":
            points[gate_channel].setdefault(part.device["g"], []).append(part.centre)

    channels_of = {}
    for channel, nets in points.items():
        for net in nets:
            channels_of.setdefault(net, []).append(channel)
    risers = [(net, x) for net, at in RISERS.items() for x in (at if isinstance(at, tuple) else (at,))]
    for net, x in risers:
        for channel in channels_of[net]:
            points[channel][net].append(x)

    if "--points" in sys.argv:
        for channel, nets in points.items():
            for net, xs in sorted(nets.items(), key=lambda item: min(item[1])):
                print(f"{channel:12s} {net:8s} " + " ".join(f"{x:6.2f}" for x in sorted(set(xs))))
        return

    problems = []
    for net, found in sorted(channels_of.items()):
        if len(found) > 1 and net not in RISERS:
            problems.append(f"{net}: in {', '.join(found)} with no riser")
    for channel, nets in points.items():
        assigned = [net for track in TRACKS[channel] for net in track]
        for net, xs in sorted(nets.items(), key=lambda item: min(item[1])):
            direct = len(set(xs)) == 1 and net not in RISERS
            if net not in assigned and not direct:
                problems.append(f"{channel}: {net} {min(xs):.2f} .. {max(xs):.2f} has no track")
    if problems:
        sys.exit("\n".join(problems))

    #--- tracks -------------------------------------------------------------------------
    track_y, shields = {}, []
    for channel, tracks in TRACKS.items():
        for index, nets in enumerate(tracks):
            spans = []
            for net in nets:
                if net == "VSS":
                    shields.append((channel, level[channel][index]))
                    continue
                if net not in points[channel]:
                    problems.append(f"{channel}: {net} has a track but no stub")
                    continue
                xs = points[channel][net]
                middle, length = (min(xs) + max(xs)) / 2, max(max(xs) - min(xs) + 2 * TRACK_END, M2_MIN_L)
                spans.append((middle - length / 2, middle + length / 2, net))
                track_y.setdefault((channel, net), []).append(level[channel][index])
            spans.sort()
            for first, second in zip(spans, spans[1:]):
                if second[0] - first[1] < M2_SPACE:
                    problems.append(f"{channel} track {index}: {first[2]} and {second[2]} overlap")
    riser_x = sorted(x for _, x in risers)
    for first, second in zip(riser_x, riser_x[1:]):
        if second - first < RISER_PITCH:
            problems.append(f"risers at {first} and {second} are too close")
    if problems:
        sys.exit("\n".join(problems))

    def drop(net, x, start, channel):
        """Stub from start to the net's tracks in channel, with a via on each."""
        ys = track_y.get((channel, net), [level[channel][0]])
        stub(net, x, start, max(ys, key=lambda y: abs(y - start)))
        for y in ys if (channel, net) in track_y else []:
            place("via_m1", x, y)

    #--- taps ------------------------------------------------------------------------------
    half = max(max(abs(part.x0), abs(part.x1)) for _, part in placed) + 1.2
    half = round(half + 0.005, 2)
    tap_cells = [(f"{kind}_w{2 * half:g}".replace(".", "p"), kind, {"w": f"{2 * half:.2f}u", "l": f"{TAP_H:g}u"})
                 for kind in ("ptap1", "ntap1")]
    tap_gds = out.parent / "pcsa_core_taps.gds"
    pcells(tap_cells, tap_gds)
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

    stubs = {}
    def stub(net, x, y0, y1):
        box(M1, x - STUB_W / 2, y0, x + STUB_W / 2, y1)
        stubs.setdefault(net, []).append((x, (y0 + y1) / 2))

    for name, kind in ((tap_cells[0][0], "ptap_low"), (tap_cells[1][0], "ntap"),
                       (tap_cells[0][0], "ptap_high")):
        place(name, -half, tap_y[kind])

    for row, part in placed:
        edge, gate_up, sd_channel, gate_channel = rows[row]
        place(variant(part.device)[0], part.ox, part.oy, part.mirror)

        # source and drain stubs
        sd_edge, inward = (part.y0, 0.1) if gate_up else (part.y1, -0.1)
        for column, x in enumerate(part.stripes):
            net = part.terminal(column)
            if net in ("VDD", "VSS"):
                stub(net, x, sd_edge + inward, tap_y[tap_of[row]] + TAP_H / 2)
            else:
                drop(net, x, sd_edge + inward, sd_channel)

        # gate fingers, bar and contact
        gate_edge = part.y1 if gate_up else part.y0
        pad = gate_edge + PAD_Y if gate_up else gate_edge - PAD_Y
        for x0, x1 in part.fingers:
            box(POLY, x0, gate_edge, x1, pad)
        box(POLY, part.fingers[0][0], pad - 0.15, part.fingers[-1][1], pad + 0.15)
        place("via_poly", part.centre, pad)
        if part.name == "dummy":
            x = part.stripes[0]
            toward = -0.08 if gate_up else 0.08
            box(M1, x - STUB_W / 2, gate_edge - 0.1 if gate_up else gate_edge + 0.1,
                x + STUB_W / 2, pad - toward)
            box(M1, x - toward, pad - 0.08, part.centre, pad + 0.08)
            continue
        drop(part.device["g"], part.centre, pad, gate_channel)

    # Metal2 tracks and Metal3 risers
    for (channel, net), ys in track_y.items():
        xs = points[channel][net]
        middle, length = (min(xs) + max(xs)) / 2, max(max(xs) - min(xs) + 2 * TRACK_END, M2_MIN_L)
        for y in ys:
            box(M2, middle - length / 2, y - M2_W / 2, middle + length / 2, y + M2_W / 2)
    for net, x in risers:
        ys = [y for channel in channels_of[net] for y in track_y[(channel, net)]]
        for y in ys:
            place("via_m2", x, y)
        box(M3, x - M3_W / 2, min(ys) - 0.1, x + M3_W / 2, max(ys) + 0.1)
    for channel, y in shields:
        box(M2, -half + 0.3, y - M2_W / 2, half - 0.3, y + M2_W / 2)
        for x in (-half + 0.6, half - 0.6):
            place("via_m2", x, y)
    for x in (-half + 0.6, half - 0.6):
        ys = [tap_y["ptap_low"] + TAP_H / 2, tap_y["ptap_high"] + TAP_H / 2]
        for y in ys:
            place("via_m13", x, y)
            box(M2, x - M2_MIN_L / 2, y - M2_W / 2, x + M2_MIN_L / 2, y + M2_W / 2)
        box(M3, x - M3_W / 2, ys[0] - 0.1, x + M3_W / 2, ys[1] + 0.1)

    # wells and implant
    p_parts = [part for row, part in placed if row.endswith("_p")]
    box(NWELL, -half, min(part.y0 for part in p_parts) - 0.4, half,
        max(part.y1 for part in p_parts) + 0.4)
    for row in ("logic_p", "core_p"):
        members_p = [part for name, part in placed if name == row]
        box(PSD, min(p.x0 for p in members_p) - 0.3, min(p.y0 for p in members_p) - 0.3,
            max(p.x1 for p in members_p) + 0.3, max(p.y1 for p in members_p) + 0.3)

    #--- labels ----------------------------------------------------------------------------
    for net in ("SEN", "LE", "BL", "BLB", "SL", "DOUT", "q", "qb", "s0", "s1"):
        x, y = stubs[net][0]
        top.add(gdstk.Label(net, (x, y), layer=M1_TEXT[0], texttype=M1_TEXT[1]))
    for net, kind in (("VDD", "ntap"), ("VSS", "ptap_low")):
        top.add(gdstk.Label(net, (0.0, tap_y[kind] + TAP_H / 2), layer=M1_TEXT[0], texttype=M1_TEXT[1]))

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
