#---------------------------------------------------------------------------
# test_layout_checks.py  spacing.py and rules.py on drawn cases
#---------------------------------------------------------------------------
import itertools
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import spacing  # noqa: E402

ACTIV, POLY, CONT, NSD_BLOCK, PSD, NWELL = (1, 0), (5, 0), (6, 0), (7, 21), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "T2": (134, 0)}
VIA1 = (19, 0)


#--- drawing and running ----------------------------------------------------------

class Drawing:
    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("top")

    def box(self, layer, x0, y0, x1, y1, cell=None):
        (cell or self.top).add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, text, x, y, layer=8, texttype=25):
        self.top.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))

    def diffusion(self, x, y=0.0, width=0.5, height=1.0, net=None):
        """Activ with a contact and a Metal1 pad, labelled NET if given."""
        self.box(ACTIV, x, y, x + width, y + height)
        cx, cy = x + width / 2, y + height / 2
        self.box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        self.box(METAL[1], cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)
        if net:
            self.label(net, cx, cy)

    def save(self, folder, name="case.gds"):
        path = Path(folder) / name
        self.library.write_gds(str(path))
        return path


def run(script, path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / script), str(path)],
                          capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+\d.eE]+)$", done.stdout, re.MULTILINE)}
    return done, figures


def four_nets(drawing, skip=()):
    """s1, q, s0 and qb in a row: s1-q 1.80, s0-q 0.70, s0-qb 1.65, s1-qb 5.15 um."""
    for net, x in [("s1", 0.0), ("q", 2.3), ("s0", 3.5), ("qb", 5.65)]:
        drawing.diffusion(x, net=None if net in skip else net)


#--- layer table against the kit --------------------------------------------------

def test_layer_numbers_match_the_kit():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    properties = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    kit = {}
    for entry in ElementTree.parse(properties).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and re.fullmatch(r"\d+/\d+", source):
            kit[name] = tuple(int(part) for part in source.split("/"))
    for name, numbers in spacing.LAYERS.items():
        assert kit.get(name) == numbers, name


#--- spacing.py -------------------------------------------------------------------

def test_four_spacings_in_a_row(tmp_path):
    drawing = Drawing()
    four_nets(drawing)
    done, figures = run("spacing.py", drawing.save(tmp_path))
    assert done.returncode == 0, done.stderr
    assert figures == pytest.approx({"s0_qb_um": 1.65, "s1_q_um": 1.80, "s0_q_um": 0.70, "s1_qb_um": 5.15}, abs=1e-3)


def test_gate_splits_source_from_drain(tmp_path):
    """One device, source on s0 and drain on qb: the gap is the gate length."""
    drawing = Drawing()
    drawing.box(ACTIV, 10.0, 0.0, 11.13, 1.0)
    drawing.box(POLY, 10.5, -0.2, 10.63, 1.2)
    for net, x in [("s0", 10.25), ("qb", 10.88)]:
        drawing.box(CONT, x - 0.08, 0.42, x + 0.08, 0.58)
        drawing.box(METAL[1], x - 0.1, 0.35, x + 0.1, 0.65)
        drawing.label(net, x, 0.5)
    drawing.diffusion(0.0, net="q")
    drawing.diffusion(20.0, net="s1")
    done, figures = run("spacing.py", drawing.save(tmp_path))
    assert done.returncode == 0, done.stderr
    assert figures["s0_qb_um"] == pytest.approx(0.13, abs=1e-3)
    assert figures["s0_q_um"] == pytest.approx(9.5, abs=1e-3)


def test_nets_are_traced_through_metal2(tmp_path):
    """q is labelled on Metal2 far from its diffusion; a nearer unconnected
    diffusion and a diffusion of a placed cell must be told apart."""
    drawing = Drawing()
    drawing.diffusion(0.0, net="s0")
    drawing.diffusion(1.0)
    drawing.diffusion(2.2)
    drawing.box(VIA1, 2.37, 0.42, 2.53, 0.58)
    drawing.box(METAL[2], 2.3, 0.35, 12.0, 0.65)
    drawing.label("q", 11.8, 0.5, layer=10, texttype=25)

    device = drawing.library.new_cell("device")
    drawing.box(ACTIV, 0.0, 0.0, 0.5, 1.0, cell=device)
    drawing.box(CONT, 0.17, 0.42, 0.33, 0.58, cell=device)
    drawing.box(METAL[1], 0.1, 0.35, 0.4, 0.65, cell=device)
    drawing.top.add(gdstk.Reference(device, (-3.0, 2.0), rotation=3.141592653589793))
    drawing.label("qb", -3.25, 1.5, layer=8, texttype=2)
    drawing.diffusion(30.0, net="s1")
    done, figures = run("spacing.py", drawing.save(tmp_path))
    assert done.returncode == 0, done.stderr
    assert figures["s0_q_um"] == pytest.approx(1.7, abs=1e-3)
    assert figures["s0_qb_um"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("near_first", [True, False])
def test_least_of_two_drains_in_either_order(tmp_path, near_first):
    """s0 has drains 0.9 and 2.0 um from qb's, strapped on Metal1."""
    drawing = Drawing()
    drawing.diffusion(0.0, net="qb")
    drains = [(1.4, 0.0), (-2.5, 0.0)]
    for x, y in (drains if near_first else drains[::-1]):
        drawing.diffusion(x, y)
    for x, _ in drains:
        drawing.box(METAL[1], x + 0.1, 0.35, x + 0.4, 1.5)
    drawing.box(METAL[1], -2.4, 1.2, 1.8, 1.5)
    drawing.label("s0", -1.0, 1.35)
    drawing.diffusion(6.0, net="q")
    drawing.diffusion(12.0, net="s1")
    done, figures = run("spacing.py", drawing.save(tmp_path))
    assert done.returncode == 0, done.stderr
    assert figures["s0_qb_um"] == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_gap_takes_the_least_in_any_order(order):
    """Three drains 1.0, 1.5 and 0.7 um from a fourth, in every order."""
    drains = [spacing.db.Box(-1500, 0, -1000, 1000), spacing.db.Box(2000, 0, 2500, 1000),
              spacing.db.Box(0, 1700, 500, 2200)]
    first = spacing.db.Region()
    for index in order:
        first.insert(drains[index])
    second = spacing.db.Region(spacing.db.Box(0, 0, 500, 1000))
    assert spacing.gap(first, second) == pytest.approx(700)
    assert spacing.gap(second, first) == pytest.approx(700)


def test_missing_label_fails(tmp_path):
    drawing = Drawing()
    four_nets(drawing, skip=("s1",))
    done, figures = run("spacing.py", drawing.save(tmp_path))
    assert done.returncode != 0
    assert "s1" in done.stderr and not figures


def test_net_without_diffusion_fails(tmp_path):
    drawing = Drawing()
    four_nets(drawing, skip=("q",))
    drawing.box(METAL[1], 20.0, 0.0, 20.5, 0.5)
    drawing.label("q", 20.25, 0.25)
    done, figures = run("spacing.py", drawing.save(tmp_path))
    assert done.returncode != 0
    assert "q reaches no" in done.stderr and not figures


def test_label_off_metal_fails(tmp_path):
    drawing = Drawing()
    four_nets(drawing, skip=("qb",))
    drawing.label("qb", 40.0, 40.0)
    done, _ = run("spacing.py", drawing.save(tmp_path))
    assert done.returncode != 0
    assert "not on Metal1" in done.stderr


def test_shorted_pair_fails(tmp_path):
    drawing = Drawing()
    four_nets(drawing)
    drawing.box(METAL[1], 0.1, 0.35, 6.0, 0.65)
    done, figures = run("spacing.py", drawing.save(tmp_path))
    assert done.returncode != 0 and not figures


#--- unreadable input, both scripts ---------------------------------------------------

def garbled(folder):
    path = Path(folder) / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    return path


def truncated(folder):
    drawing = Drawing()
    four_nets(drawing)
    whole = drawing.save(folder, "whole.gds").read_bytes()
    path = Path(folder) / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    return path


def empty(folder):
    library = gdstk.Library()
    path = Path(folder) / "empty.gds"
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("script", ["spacing.py", "rules.py"])
@pytest.mark.parametrize("make", [lambda folder: Path(folder) / "absent.gds", garbled, truncated, empty],
                         ids=["missing", "garbled", "truncated", "no_top_cell"])
def test_unreadable_input_fails(tmp_path, script, make):
    done, figures = run(script, make(tmp_path))
    assert done.returncode != 0
    assert done.stderr.strip() and not figures


#--- rules.py: wide-metal spacing -------------------------------------------------

def wide_pair(drawing, metal, wide, neighbour, gap, x=0.0):
    """A wide line (width, length) and a neighbour (width, length) at GAP to its right."""
    drawing.box(METAL[metal], x, 0.0, x + wide[0], wide[1])
    left = x + wide[0] + gap
    drawing.box(METAL[metal], left, 0.0, left + neighbour[0], neighbour[1])


@pytest.mark.parametrize("metal, wide, neighbour, gap, rule", [
    (1,    (0.5, 2),   (0.2, 2),   0.20, "M1.e"),
    (1,    (0.5, 2),   (0.2, 2),   0.25, None),
    (1,    (0.5, 2),   (0.2, 2),   0.23, None),
    (2,    (0.5, 2),   (0.2, 2),   0.20, "M2.e"),
    (2,    (0.5, 2),   (0.2, 2),   0.23, "M2.e"),
    (2,    (0.5, 2),   (0.2, 2),   0.25, None),
    (3,    (0.5, 2),   (0.2, 2),   0.23, "M3.e"),
    (4,    (0.5, 2),   (0.2, 2),   0.23, "M4.e"),
    (5,    (0.5, 2),   (0.2, 2),   0.23, "M5.e"),
    (1,    (0.5, 2),   (0.5, 2),   0.20, "M1.e"),
    (1,    (0.35, 2),  (0.2, 2),   0.21, "M1.e"),
    (1,    (0.30, 2),  (0.2, 2),   0.20, None),
    (2,    (0.35, 2),  (0.2, 2),   0.22, None),
    (2,    (0.45, 2),  (0.2, 2),   0.22, "M2.e"),
    (1,    (0.5, 2),   (0.2, 0.8), 0.20, None),
    (1,    (0.5, 2),   (0.2, 1.2), 0.20, "M1.e"),
    (1,    (11, 12),   (0.5, 12),  0.50, "M1.f"),
    (1,    (11, 12),   (0.5, 12),  0.70, None),
    (1,    (11, 12),   (0.5, 8),   0.50, None),
    (1,    (8, 12),    (0.5, 12),  0.50, None),
    (4,    (11, 12),   (0.5, 12),  0.50, "M4.f"),
    ("T2", (6, 60),    (2, 60),    4.00, "TM2.bR"),
    ("T2", (6, 60),    (2, 60),    5.50, None),
    ("T2", (4, 60),    (2, 60),    4.00, None),
    ("T2", (6, 60),    (2, 40),    4.00, None),
])
def test_wide_metal_space(tmp_path, metal, wide, neighbour, gap, rule):
    drawing = Drawing()
    wide_pair(drawing, metal, wide, neighbour, gap)
    done, figures = run("rules.py", drawing.save(tmp_path))
    assert figures["lub_violations"] == 0
    if rule:
        assert done.returncode != 0
        assert figures["wide_space_violations"] == 1
        assert re.search(rf"^{re.escape(rule)}: {gap:.3f} um at", done.stdout, re.MULTILINE), done.stdout
    else:
        assert done.returncode == 0, done.stdout
        assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("near_first", [True, False])
def test_least_space_beside_wide_lines_in_either_order(tmp_path, near_first):
    drawing = Drawing()
    neighbours = [(-0.45, 0.25), (0.9, 0.40)]
    drawing.box(METAL[1], 0.0, 0.0, 0.5, 3.0)
    for x, _ in (neighbours if near_first else neighbours[::-1]):
        drawing.box(METAL[1], x, 0.0, x + 0.2, 3.0)
    wide_pair(drawing, 2, (0.5, 3), (0.2, 3), 0.26, x=10.0)
    done, figures = run("rules.py", drawing.save(tmp_path))
    assert done.returncode == 0, done.stdout
    assert figures["metal1_wide_space_um"] == pytest.approx(0.25, abs=1e-3)
    assert figures["metal2_wide_space_um"] == pytest.approx(0.26, abs=1e-3)
    assert "Metal3: no wide lines" in done.stdout


#--- rules.py: LU.b ------------------------------------------------------------------

def tie(drawing, x, well=False):
    """P+ Activ 0.5 x 2 um at X, in an NWell if WELL."""
    drawing.box(ACTIV, x, 0.0, x + 0.5, 2.0)
    drawing.box(PSD, x - 0.1, -0.1, x + 0.6, 2.1)
    if well:
        drawing.box(NWELL, x - 1.0, -1.0, x + 1.5, 3.0)


def nplus(drawing, distance, length=0.5, well=False):
    """N+ Activ whose far end lies DISTANCE from the edge of a tie at x = 0."""
    x = distance + 0.5
    drawing.box(ACTIV, x - length, 0.75, x, 1.25)
    if well:
        drawing.box(NWELL, x - length - 1.0, -1.0, x + 1.0, 3.0)


@pytest.mark.parametrize("parts, violations, farthest", [
    ([{"distance": 19}], 0, 19.0),
    ([{"distance": 25}], 1, 25.0),
    ([{"distance": 25, "length": 20}], 1, 25.0),
    ([{"distance": 3}, {"distance": 25, "well": True}], 0, 3.0),
])
def test_tie_distance(tmp_path, parts, violations, farthest):
    drawing = Drawing()
    tie(drawing, 0.0)
    for part in parts:
        nplus(drawing, **part)
    done, figures = run("rules.py", drawing.save(tmp_path))
    assert figures["lub_violations"] == violations
    assert figures["tie_distance_max_um"] == pytest.approx(farthest, abs=0.005)
    assert (done.returncode != 0) == bool(violations)


def test_blocked_n_implant_is_not_n_plus(tmp_path):
    drawing = Drawing()
    tie(drawing, 0.0)
    nplus(drawing, 3)
    nplus(drawing, 25)
    drawing.box(NSD_BLOCK, 24.0, 0.0, 26.0, 2.0)
    done, figures = run("rules.py", drawing.save(tmp_path))
    assert done.returncode == 0, done.stdout
    assert figures["tie_distance_max_um"] == pytest.approx(3.0, abs=0.005)


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    drawing = Drawing()
    tie(drawing, 0.0)
    tie(drawing, 23.0, well=True)
    nplus(drawing, 25)
    done, figures = run("rules.py", drawing.save(tmp_path))
    assert done.returncode != 0
    assert figures["lub_violations"] == 1
    assert figures["tie_distance_max_um"] == pytest.approx(25.0, abs=0.005)


def test_p_plus_outside_nwell_is_a_tie_not_n_plus(tmp_path):
    drawing = Drawing()
    tie(drawing, 0.0)
    tie(drawing, 40.0)
    nplus(drawing, 3)
    done, figures = run("rules.py", drawing.save(tmp_path))
    assert done.returncode == 0, done.stdout
    assert figures["tie_distance_max_um"] == pytest.approx(3.0, abs=0.005)


@pytest.mark.parametrize("far_first", [True, False])
def test_farthest_of_two_n_plus_areas_in_either_order(tmp_path, far_first):
    drawing = Drawing()
    tie(drawing, 0.0)
    for distance in ([18, 12] if far_first else [12, 18]):
        nplus(drawing, distance)
    done, figures = run("rules.py", drawing.save(tmp_path))
    assert done.returncode == 0, done.stdout
    assert figures["lub_violations"] == 0
    assert figures["tie_distance_max_um"] == pytest.approx(18.0, abs=0.005)


def test_n_plus_without_tie_fails(tmp_path):
    drawing = Drawing()
    nplus(drawing, 3)
    done, figures = run("rules.py", drawing.save(tmp_path))
    assert done.returncode != 0
    assert figures["lub_violations"] == 1
    assert "no substrate tie" in done.stdout
