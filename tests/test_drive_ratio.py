#---------------------------------------------------------------------------
# test_drive_ratio.py  restore drive ratio reader
#---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import drive_ratio  # noqa: E402

CASE = ROOT / "tests" / "cases" / "drive_core.sp"


def found(text):
    return drive_ratio.roles(drive_ratio.core_devices(text))


#--- known netlist -----------------------------------------------------------------

def test_fingers_add_up_and_ratio_is_the_smaller():
    sizes = found(CASE.read_text())
    assert sizes["P2"] == {"w": 4.0, "l": 0.13}
    assert sizes["N2"] == {"w": 4.0, "l": 0.25}
    # P2/N2 = 30.77/16 = 1.923, P3/N3 = 30.77/12.5 = 2.462
    assert drive_ratio.wl_ratio(sizes) == pytest.approx(30.769 / 16.0, rel=1e-3)


def test_ratio_follows_the_weaker_pair_in_both_orders():
    text = CASE.read_text()
    swapped = (text.replace("qb q blb_q", "TMP").replace("q qb bl_q ", "qb q blb_q ")
               .replace("TMP", "q qb bl_q"))
    sizes = found(swapped)
    assert sizes["N3"] == {"w": 4.0, "l": 0.25}
    assert drive_ratio.wl_ratio(sizes) == pytest.approx(30.769 / 16.0, rel=1e-3)


def test_schematic_sizes_read_as_the_netlist_gives_them():
    sizes = found((ROOT / "netlist" / "pcsa_core.sp").read_text())
    assert set(sizes) == {"P2", "P3", "N2", "N3"}
    assert drive_ratio.wl_ratio(sizes) >= 2.0


#--- missing or garbled input --------------------------------------------------------

def test_missing_device_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("X3 "))
    with pytest.raises(drive_ratio.RatioError, match="N2"):
        found(text)


def test_missing_subcircuit_fails():
    with pytest.raises(drive_ratio.RatioError, match="pcsa_core"):
        found("* nothing here\n")


def test_garbled_size_fails():
    with pytest.raises(drive_ratio.RatioError):
        found(CASE.read_text().replace("w=2u", "w=two", 1))


def test_missing_current_fails():
    with pytest.raises(drive_ratio.RatioError, match="P2"):
        drive_ratio.currents("abs(i(vn2)) = 1e-4\n")
