#---------------------------------------------------------------------------
# test_write_strike.py  write-path strike bench generator
#---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import gen_write_strike as gen  # noqa: E402
from netlists import cells, subcircuits  # noqa: E402


def slice_instances(text):
    """{instance: (subcircuit, nets)} of the slice, and its own nets."""
    cell = cells(text)["write_slice"]
    instances = {name: (model, pins) for name, (model, pins, _) in cell["instances"].items()}
    return instances, cell["nets"] | set(cell["ports"])


@pytest.mark.parametrize("row", [0, 5, 15])
def test_every_struck_node_is_an_inner_node_of_the_slice(row):
    # A name that is a subcircuit's port would make a new, floating node.
    netlist = subcircuits()
    instances, nets = slice_instances(gen.slice_text(row))
    for node in gen.NODES + gen.HOLD_NODES:
        parts = node.split(".")
        if len(parts) == 1:
            assert node in nets, node
            continue
        cell = instances[parts[0]][0]
        for part in parts[1:-1]:
            children = {name.lower(): child for name, child in netlist[cell]["instances"].items()}
            cell = children[part.lower()][0]
        assert parts[-1] in netlist[cell]["nets"] and parts[-1] not in netlist[cell]["ports"], node


@pytest.mark.parametrize("row", [0, 6, 9, 15])
def test_slice_writes_its_row_and_idles_the_neighbours(row):
    instances, _ = slice_instances(gen.slice_text(row))
    literals = {name: instances[name][1][5:9] for name in ("xr0", "xr1", "xr4")}
    assert literals["xr0"] == gen.literals(row).split()
    assert literals["xr1"] == gen.literals(row ^ 1).split()
    assert literals["xr4"] == gen.literals(row ^ 4).split()
    assert instances["xr0"][1][0] == f"c{row & 3}" == instances["xr4"][1][0]
    assert instances["xr1"][1][0] == f"c{(row ^ 1) & 3}"
    # The literal drivers see the written row's address.
    for bit in range(4):
        assert instances[f"xl{bit}"][1][0] == ("VDD" if row >> bit & 1 else "0")


def test_each_case_is_struck_in_both_data_values():
    text = gen.text()
    for case in range(len(gen.NODES)):
        for data in (0, 1):
            assert re.search(rf"(?m)^bs{data}_{case}\s+x{data}_{case}\.", text)
            assert re.search(rf"(?m)^x{data}_{case}\s+we_in d{data}_in vdd\s+write_slice$", text)
