#---------------------------------------------------------------------------
# size.py  first-cut device sizes from the sg13_lv tables
#---------------------------------------------------------------------------
"""Prints every sized device with its width and reason; --json for tests."""

import csv
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
GRID, WIDE_GRID, WIDE = 0.1, 0.5, 4.0  # um; wide devices are drawn in whole fingers


#--- table access --------------------------------------------------------------

class Tables:
    def __init__(self, folder=TABLES):
        self.rows = {}
        for path in sorted(Path(folder).glob("*.csv")):
            with path.open() as handle:
                self.rows[path.stem] = list(csv.DictReader(handle))
        if not self.rows:
            raise FileNotFoundError(f"no tables in {folder}; run make tables")

    def point(self, corner, device, length, vgs=None):
        """The row nearest to vgs (default: full gate drive)."""
        rows = [row for row in self.rows[corner]
                if row["device"] == device and math.isclose(float(row["l_um"]), length)]
        if not rows:
            raise KeyError(f"{device} at L = {length} um not in {corner}")
        if vgs is None:
            return max(rows, key=lambda row: float(row["vgs"]))
        return min(rows, key=lambda row: abs(float(row["vgs"]) - vgs))

    def value(self, corner, device, length, column, vgs=None):
        return float(self.point(corner, device, length, vgs)[column])


def up(width):
    """Round a width up to its grid."""
    grid = WIDE_GRID if width > WIDE else GRID
    return round(math.ceil(width / grid - 1e-9) * grid, 3)


NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
SS, FS, FF = "ss_1p08V_m40C", "fs_1p08V_m40C", "ff_1p32V_85C"


#--- rules -------------------------------------------------------------------------

def sizes(tables):
    """[(file, device, width_um, length_um, reason)]"""
    out = []

    def add(file, device, width, length, reason):
        out.append((file, device, up(width), length, reason))

    # bit cell
    ron = tables.value(SS, NMOS, 0.13, "ron_ohm_um")
    add("bitcell", "XT0", ron / 1000.0, 0.13,
        f"R_on at most 1 kOhm at ss ({ron:.0f} Ohm um); wider leaks more in 32 idle devices")
    add("bitcell", "XT1", ron / 1000.0, 0.13, "matches XT0")
    follower = tables.value(SS, NMOS, 0.13, "id_ua_per_um", vgs=1.08 - 0.24)
    add("bitcell", "XTW", 2 * 250 * 1.3 / follower, 0.13,
        f"follower for data 1: 2 x 250 uA x 1.3 at ss with VGS = VDD - V(W) = 0.84 V ({follower:.0f} uA/um)")

    # H-bridge
    off_p13 = tables.value(FF, PMOS, 0.13, "off_na_per_um")
    off_p18 = tables.value(FF, PMOS, 0.18, "off_na_per_um")
    p_ron = tables.value(SS, PMOS, 0.18, "ron_ohm_um")
    for device, node in (("XPW", "WBL"), ("XPS", "SL")):
        add("hbridge", device, p_ron / 330.0, 0.18,
            f"{node} pull-up at most 330 Ohm at ss ({p_ron:.0f} Ohm um), under 0.22 V at 650 uA; "
            f"L = 0.18 um leaks {off_p18:.1f} against {off_p13:.1f} nA/um at ff")
    n_ron = ron
    add("hbridge", "XNS", n_ron / 80.0, 0.13,
        f"SL pull-down at most 80 Ohm at ss ({n_ron:.0f} Ohm um), so V(W) of the follower stays low")
    add("hbridge", "XNW", n_ron / 120.0, 0.13, "WBL pull-down for data 0, at most 120 Ohm at ss")
    return out


#--- output ----------------------------------------------------------------------

def main(argv):
    rows = sizes(Tables())
    if argv[:1] == ["--json"]:
        print(json.dumps([dict(zip(("file", "device", "w_um", "l_um", "reason"), row)) for row in rows], indent=1))
        return 0
    for file, device, width, length, reason in rows:
        print(f"{file:<10} {device:<7} w={width:>5.2f}u  l={length:.2f}u  {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
