#---------------------------------------------------------------------------
# strike_table.py  strike recovery per node, data value and corner
#---------------------------------------------------------------------------
"""Runs strike_one through signoff sim for every node, data value and corner
and prints a table of errors and recovery times for the datasheet."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "strike_table"
NODES = ("q", "qb", "s0", "s1")
CORNERS = ("tt_1p20V_25C", "ss_1p08V_m40C", "ff_1p32V_85C", "sf_1p08V_85C", "fs_1p08V_m40C")
FIGURE = re.compile(r"^(errors|recovery_ns)\s*=\s*(\S+)", re.M)


def strike(corner, node, data, charge="150f"):
    """Errors and recovery time of one strike on one node."""
    out = RUNS / f"{corner}_{node}_{data}"
    hits = [f"--at=hit_{name}={int(name == node)}" for name in NODES]
    command = ["signoff", "sim", "signoff/cresa.toml", "strike_one", "--corner", corner, "--out", str(out),
               f"--at=data={data}", f"--at=charge={charge}", *hits]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = sorted(out.glob("**/run.log"))
    if done.returncode != 0 or len(logs) != 1:
        raise RuntimeError(f"strike_one failed at {corner} {node} data {data}:\n{done.stdout}{done.stderr}")
    figures = dict(FIGURE.findall(logs[0].read_text()))
    if set(figures) != {"errors", "recovery_ns"}:
        raise RuntimeError(f"strike_one at {corner} {node} data {data} printed {sorted(figures)}")
    return int(float(figures["errors"])), float(figures["recovery_ns"])


def main(argv):
    corners = argv or CORNERS
    print("| Corner | " + " | ".join(f"{node.upper()}, {data}" for node in NODES for data in (0, 1)) + " |")
    print("|---|" + "---|" * 8)
    for corner in corners:
        cells = []
        for node in NODES:
            for data in (0, 1):
                errors, recovery = strike(corner, node, data)
                cells.append(f"{recovery:.2f}" + (" (error)" if errors else ""))
        print(f"| {corner} | " + " | ".join(cells) + " |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
