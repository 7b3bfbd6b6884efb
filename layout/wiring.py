#---------------------------------------------------------------------------
# wiring.py  wiring capacitance of the core's matched nodes
#---------------------------------------------------------------------------
"""python3 layout/wiring.py NETLIST

Reads an extracted pcsa_core netlist (capacitors only) and prints, for Q,
QB, S0 and S1, the wiring capacitance that touches each node and the
difference within each matched pair, in fF."""

import re
import sys
from pathlib import Path

PAIRS = (("q", "qb"), ("s0", "s1"))
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def node_wiring(text):
    """{net: fF} summed over every C line between two nets of the subcircuit."""
    found = {}
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"line {number}: a capacitor needs two nets and a value")
            value = farads(words[3]) * 1e15
            for net in words[1:3]:
                found[net] = found.get(net, 0.0) + value
    if not found:
        raise ValueError("no wiring capacitors found; is this an extracted netlist?")
    return found


def figures(text):
    wiring = node_wiring(text)
    out = {}
    for pair in PAIRS:
        for net in pair:
            if net not in wiring:
                raise ValueError(f"net {net} has no wiring capacitance in the netlist")
            out[f"{net}_wiring_ff"] = wiring[net]
        first, second = pair
        out[f"{first}_{second}_wiring_diff_ff"] = abs(wiring[first] - wiring[second])
    return out


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        values = figures(Path(argv[0]).read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"wiring.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
