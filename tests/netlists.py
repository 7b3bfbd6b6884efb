#---------------------------------------------------------------------------
# netlists.py  subcircuits of the project's netlists, read for the tests
#---------------------------------------------------------------------------
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def statements(text):
    """Lines with their continuations joined, comments and blanks dropped."""
    joined = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+" and joined:
            joined[-1] += words[1:]
        else:
            joined.append(words)
    return joined


def cells(text, stem=""):
    """{name: cell} of every subcircuit in one netlist's text. A cell holds
    the file's stem, its ports, every net its elements touch, and its
    elements as {name: (subcircuit, model or value; the nets before it;
    {parameter: value})}."""
    found = {}
    cell = None
    for words in statements(text):
        head = words[0].lower()
        if head == ".subckt":
            cell = {"file": stem, "ports": [word for word in words[2:] if "=" not in word],
                    "nets": set(), "instances": {}}
            found[words[1]] = cell
        elif head.startswith(".ends"):
            cell = None
        elif cell is not None and head[0] in "xnrc":
            pins = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            cell["instances"][words[0]] = (pins[-1], pins[:-1], values)
            cell["nets"].update(pins[:-1])
    return found


def subcircuits():
    """{name: cell} of every subcircuit in netlist/*.sp."""
    found = {}
    for path in sorted((ROOT / "netlist").glob("*.sp")):
        found.update(cells(path.read_text(), path.stem))
    return found


def devices(stem):
    """{instance: (w_um, l_um)} of the MOS devices in netlist/STEM.sp."""
    found = {}
    for cell in subcircuits().values():
        if cell["file"] != stem:
            continue
        for name, (model, _, values) in cell["instances"].items():
            if model.startswith("sg13_lv_") and model.endswith("mos"):
                found[name.upper()] = (float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
    return found
