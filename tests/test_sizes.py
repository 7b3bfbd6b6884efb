#---------------------------------------------------------------------------
# test_sizes.py  netlist sizes against design/size.py
#---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import size  # noqa: E402
from netlists import devices  # noqa: E402


@pytest.fixture(scope="module")
def planned():
    if not list(size.TABLES.glob("*.csv")):
        subprocess.run([sys.executable, str(ROOT / "design" / "tables.py")], check=True)
    return size.sizes(size.Tables())


def test_every_sized_device_matches(planned):
    misses = []
    for file, device, width, length, _ in planned:
        drawn = devices(file).get(device.upper())
        if drawn is None:
            misses.append(f"{file} {device}: not in the netlist")
        elif abs(drawn[0] - width) > 1e-6 or abs(drawn[1] - length) > 1e-6:
            misses.append(f"{file} {device}: netlist w={drawn[0]} l={drawn[1]}, size.py w={width} l={length}")
    assert not misses, "\n".join(misses)


def test_every_netlist_device_is_sized(planned):
    named = {(file, device.upper()) for file, device, *_ in planned}
    cells = sorted({file for file, *_ in planned})
    unsized = [f"{cell} {device}" for cell in cells for device in devices(cell) if (cell, device) not in named]
    assert not unsized, "no rule in design/size.py for: " + ", ".join(unsized)


def test_rounding_grid():
    assert size.up(0.924) == 1.0
    assert size.up(0.15) == 0.15
    assert size.up(0.16) == 0.2
    assert size.up(9.85) == 10.0
    assert size.up(4.01) == 4.5
    assert size.up(1.0) == 1.0


def test_missing_tables_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        size.Tables(tmp_path)
