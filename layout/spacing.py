#---------------------------------------------------------------------------
# spacing.py  drain spacings of the drawn PCSA core
#---------------------------------------------------------------------------
"""Prints the least distance between the source/drain diffusion of the
charge-sharing net pairs: python3 layout/spacing.py GDS."""

import math
import sys
from pathlib import Path

import klayout.db as db

#--- kit layers (name in the kit's layer properties: GDS layer, datatype) -------
LAYERS = {
    "Activ.drawing":     (1, 0),
    "GatPoly.drawing":   (5, 0),
    "Cont.drawing":      (6, 0),
    "nSD.block":         (7, 21),
    "Metal1.drawing":    (8, 0),
    "Metal1.pin":        (8, 2),
    "Metal1.text":       (8, 25),
    "Metal2.drawing":    (10, 0),
    "Metal2.pin":        (10, 2),
    "Metal2.text":       (10, 25),
    "pSD.drawing":       (14, 0),
    "Via1.drawing":      (19, 0),
    "IND.drawing":       (27, 0),
    "Via2.drawing":      (29, 0),
    "Metal3.drawing":    (30, 0),
    "Metal3.pin":        (30, 2),
    "Metal3.text":       (30, 25),
    "NWell.drawing":     (31, 0),
    "PWell.block":       (46, 21),
    "Via3.drawing":      (49, 0),
    "Metal4.drawing":    (50, 0),
    "Metal4.pin":        (50, 2),
    "Metal4.text":       (50, 25),
    "Via4.drawing":      (66, 0),
    "Metal5.drawing":    (67, 0),
    "Metal5.pin":        (67, 2),
    "Metal5.text":       (67, 25),
    "TopVia1.drawing":   (125, 0),
    "TopMetal1.drawing": (126, 0),
    "TopMetal1.pin":     (126, 2),
    "TopMetal1.text":    (126, 25),
    "TopVia2.drawing":   (133, 0),
    "TopMetal2.drawing": (134, 0),
    "TopMetal2.pin":     (134, 2),
    "TopMetal2.text":    (134, 25),
}

# Conductors from Contact upwards, each touching the next
STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
         "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
METALS = [name for name in STACK if "Metal" in name]

# Pairs of the reference paper (Novel Radiation Hardened SOT-MRAM Read Circuit
# for Multi-Node Upset Tolerance, section III) and their mirror
PAIRS = [("s0", "qb"), ("s1", "q"), ("s0", "q"), ("s1", "qb")]


class LayoutError(Exception):
    pass


#--- reading ------------------------------------------------------------------

def load(path):
    """The layout, flattened into its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(f"{path}: {len(tops)} top cells ({names})")
    top = tops[0]

    # Flat, so that a probed net is the whole net and not its piece in a device cell
    top.flatten(True)
    return layout, top


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))


#--- connectivity ---------------------------------------------------------------

def diffusion_nets(layout, top):
    """Extracted connectivity and its source/drain diffusion layer."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    conductors = {name: l2n.make_layer(layout.layer(*LAYERS[f"{name}.drawing"]), name)
                  for name in ["Activ", "GatPoly"] + STACK}
    diffusion = conductors["Activ"] - conductors["GatPoly"]
    l2n.register(diffusion, "diffusion")

    for layer in [diffusion, conductors["GatPoly"]] + [conductors[name] for name in STACK]:
        l2n.connect(layer)
    l2n.connect(diffusion, conductors["Cont"])
    l2n.connect(conductors["GatPoly"], conductors["Cont"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(conductors[lower], conductors[upper])

    l2n.extract_netlist()
    return l2n, conductors, diffusion


def labels(layout, top):
    """{lower-case text: [(metal, point in um)]} of the text on metal layers."""
    found = {}
    for metal in METALS:
        for kind in ("text", "pin"):
            shapes = top.begin_shapes_rec(layout.layer(*LAYERS[f"{metal}.{kind}"]))
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    point = (shapes.trans() * db.Point(shape.text.x, shape.text.y)).to_dtype(layout.dbu)
                    found.setdefault(shape.text.string.strip().lower(), []).append((metal, point))
                shapes.next()
    return found


def net_diffusion(l2n, conductors, diffusion, texts, name):
    """The merged diffusion on the net that carries label NAME."""
    if name not in texts:
        raise LayoutError(f"no label {name} on any metal")
    nets = {}
    for metal, point in texts[name]:
        net = l2n.probe_net(conductors[metal], point)
        if net is None:
            raise LayoutError(f"label {name} at ({point.x:.3f}, {point.y:.3f}) is not on {metal}")
        nets[net.cluster_id] = net
    if len(nets) > 1:
        raise LayoutError(f"label {name} marks {len(nets)} separate nets")
    net = next(iter(nets.values()))
    shapes = l2n.shapes_of_net(net, diffusion, True).merged()
    if shapes.is_empty():
        raise LayoutError(f"net {name} reaches no source/drain diffusion")
    return net.cluster_id, shapes


#--- distance -------------------------------------------------------------------

def point_segment(point, start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy) / length))
    return math.hypot(point[0] - start[0] - t * dx, point[1] - start[1] - t * dy)


def segments_cross(a, b, c, d):
    def side(p, q, r):
        return (q[0] - p[0]) * (r[1] - p[1]) - (q[1] - p[1]) * (r[0] - p[0])
    return side(a, b, c) * side(a, b, d) < 0 and side(c, d, a) * side(c, d, b) < 0


def edges(polygon):
    for edge in polygon.each_edge():
        yield (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)


def gap(first, second):
    """Least edge-to-edge distance between two regions, in database units."""
    best = math.inf
    for a in first.each():
        for b in second.each():
            box_a, box_b = a.bbox(), b.bbox()
            dx = max(0, box_b.left - box_a.right, box_a.left - box_b.right)
            dy = max(0, box_b.bottom - box_a.top, box_a.bottom - box_b.top)
            if math.hypot(dx, dy) >= best:
                continue
            for p, q in edges(a):
                for r, s in edges(b):
                    if segments_cross(p, q, r, s):
                        return 0.0
                    best = min(best, point_segment(p, r, s), point_segment(q, r, s),
                               point_segment(r, p, q), point_segment(s, p, q))
    return best


def spacings(path):
    """{"s0_qb_um": distance, ...} for the drawn core at PATH."""
    layout, top = load(path)
    l2n, conductors, diffusion = diffusion_nets(layout, top)
    texts = labels(layout, top)

    nets = {}
    for name in sorted({name for pair in PAIRS for name in pair}):
        nets[name] = net_diffusion(l2n, conductors, diffusion, texts, name)

    figures = {}
    for first, second in PAIRS:
        if nets[first][0] == nets[second][0]:
            raise LayoutError(f"labels {first} and {second} mark one net")
        figures[f"{first}_{second}_um"] = gap(nets[first][1], nets[second][1]) * layout.dbu
    return figures


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 layout/spacing.py GDS")
    try:
        figures = spacings(argv[0])
    except LayoutError as error:
        sys.exit(f"spacing.py: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
