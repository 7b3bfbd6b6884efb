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
# Width grids, um: 0.05 below 0.5 um, 0.1 below 4 um, whole half-micron fingers above.
GRIDS = ((0.5, 0.05), (4.0, 0.1), (float("inf"), 0.5))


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
    grid = next(step for limit, step in GRIDS if width <= limit + 1e-9)
    return round(math.ceil(width / grid - 1e-9) * grid, 3)


NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
SS, FS, FF = "ss_1p08V_m40C", "fs_1p08V_m40C", "ff_1p32V_85C"


#--- rules -------------------------------------------------------------------------

MIN_N, MIN_P = 0.15, 0.3  # um, smallest logic devices used here


def sizes(tables):
    """[(file, device, width_um, length_um, reason)] for every MOS of the leaf cells."""
    out = []

    def add(file, devices, width, length, reason):
        for device in devices.split():
            out.append((file, device, up(width), length, reason))

    ron_n = tables.value(SS, NMOS, 0.13, "ron_ohm_um")
    ron_p18 = tables.value(SS, PMOS, 0.18, "ron_ohm_um")
    # PMOS current with a VDD/2 drop at the weaker of the two -40 C corners
    half_p = min(tables.value(corner, PMOS, 0.13, "id_ua_per_um") for corner in (SS, FS))
    off_p13 = tables.value(FF, PMOS, 0.13, "off_na_per_um")
    off_p18 = tables.value(FF, PMOS, 0.18, "off_na_per_um")

    #--- bit cell
    add("bitcell", "XT0 XT1", ron_n / 1000.0, 0.13,
        f"R_on at most 1 kOhm at ss ({ron_n:.0f} Ohm um); wider leaks more in 32 idle devices")
    follower = tables.value(SS, NMOS, 0.13, "id_ua_per_um", vgs=1.08 - 0.24)
    add("bitcell", "XTW", 2 * 250 * 1.3 / follower, 0.13,
        f"follower for data 1: 2 x 250 uA x 1.3 at ss with VGS = VDD - V(W) = 0.84 V ({follower:.0f} uA/um)")

    #--- H-bridge
    add("hbridge", "XPW XPS", ron_p18 / 330.0, 0.18,
        f"pull-up at most 330 Ohm at ss ({ron_p18:.0f} Ohm um), under 0.22 V at 650 uA; "
        f"L = 0.18 um leaks {off_p18:.1f} against {off_p13:.1f} nA/um at ff")
    add("hbridge", "XNS", ron_n / 80.0, 0.13,
        "SL pull-down at most 80 Ohm at ss, so V(W) of the follower TW stays near 0.24 V")
    add("hbridge", "XNW", ron_n / 120.0, 0.13, "WBL pull-down for data 0, at most 120 Ohm at ss")
    add("hbridge", "XHW XHS", ron_n / 1000.0, 0.13,
        "standby hold of WBL and SL, 1 kOhm: returns SL within 1.5 ns of WE fall at ss")
    add("hbridge", "XPWEB XPDBU XPDBD", 2 * MIN_P, 0.13, "input inverter, balanced against a 0.3 um NMOS")
    add("hbridge", "XNWEB XNDBU XNDBD", 2 * MIN_N, 0.13, "input inverter")
    add("hbridge", "XPGW1 XPGW2 XPGW3 XPGS1 XPGS2 XPGS3", 2 * MIN_P, 0.13,
        "pull-up gate NAND of WE and both copies of D, fast turn-off of the output PMOS")
    add("hbridge", "XNGW1 XNGW2 XNGW3 XNGS1 XNGS2 XNGS3", 0.45, 0.30,
        "starved NAND pull-down at L = 0.30 um: slow turn-on keeps SL and WBL under the disturb edge rate")
    add("hbridge", "XPNS1 XPNS2 XPNS3 XPNW1 XPNW2 XPNW3", 1.5, 0.13,
        "pull-down gate NOR of WE and both copies of D, three series PMOS at five times the NMOS")
    add("hbridge", "XNNS1 XNNS2 XNNS3 XNNW1 XNNW2 XNNW3", 2 * MIN_N, 0.13, "pull-down gate NOR")

    #--- PCSA core
    add("pcsa_core", "XN2 XN3", 3.8, 0.26,
        "about 1 um2 each for matching (A_VT about 3.9 mV um); W/L 14.6 leaves P2 and P3 at 2.1 times")
    add("pcsa_core", "XP2 XP3", (385 + 35) / half_p, 0.13,
        f"0.42 mA at -40 C with VDD/2 drop ({half_p:.0f} uA/um): the 100 fC double-strike peak "
        "(0.385 mA) plus the N3 cell-path current")
    add("pcsa_core", "XP5 XP6", 578 * 1.05 / half_p, 0.13,
        f"out-source the 150 fC strike peak (0.58 mA) at -40 C with VDD/2 drop ({half_p:.0f} uA/um), 5 % margin; "
        "each um costs about 2.5 fJ a read")
    add("pcsa_core", "XNQA XNQB XNQBA XNQBB", 2 * up(ron_n / 1000.0), 0.13,
        "low-node restore stack: each device twice T0, so the stack is as strong as the cell's access device")
    add("pcsa_core", "XN1", ron_n / 235.0, 0.13, "tail: under 80 mV at 340 uA at ss")
    add("pcsa_core", "XN4 XN5", 2.0, 0.13, "S-node keeper, in series with P7 or N6; twice N6 minimum")
    add("pcsa_core", "XN6 XN7", 1.5, 0.13, "full S low level beside P7 and P8")
    add("pcsa_core", "XP7 XP8", 2.0, 0.15,
        f"S-stage start on a falling q; L = 0.15 um cuts standby leakage "
        f"(between {off_p13:.1f} at 0.13 um and {off_p18:.1f} nA/um at 0.18 um, ff)")
    add("pcsa_core", "XP1 XP4", 1.2, 0.13,
        "q and qb precharge, held on by sen_late while N2 and N3 charge BL and BLB at the start of a "
        "read; q back up in time for the S precharge of a 1.8 ns precharge at ss and 85 C, and a "
        "wider one draws more current from the selected cells once RWL is up")
    add("pcsa_core", "XNI0 XNI1", 2.0, 0.13,
        "bit-line switch, off while SEN is low so N2 and N3 cannot charge BL and BLB in standby; "
        "wider loads sen_buf, which strobes the RWL, more than it speeds the read")
    add("pcsa_core", "XSL1N", MIN_N, 0.40,
        "starved pull-down that delays sen_late until about the RWL rise at ss")
    add("pcsa_core", "XSL1P", 0.6, 0.13, "precharge release first stage, fast rise when SEN falls")
    add("pcsa_core", "XSL2N", 1.0, 0.13, "sen_late driver, fast fall so the precharge starts with SEN low")
    add("pcsa_core", "XSL2P", 1.0, 0.13, "sen_late driver into P1, P4, XPS0 and XPS1")
    add("pcsa_core", "XPS0 XPS0Q XPS1 XPS1Q", 1.3, 0.13,
        "S-node precharge stack of a sen_late and a q_inv device, on once q is back up and the S "
        "pull-down is off: the S node within 10 % of VDD by the end of a 1.8 ns precharge at ss and "
        "85 C; equal widths, so the abutted devices share one stripe")
    add("pcsa_core", "XIQN XIQBN", 0.5, 0.13,
        "q inverter, skewed for a high threshold; q_inv falls in time for the S precharge")
    add("pcsa_core", "XIQP XIQBP", 3.0, 0.13,
        "q inverter pull-up, six times the NMOS so q_inv rises early into the latch stack, N6 and "
        "the S precharge stack")
    add("pcsa_core", "XIS0N XIS0C XIS1N XIS1C", 2 * MIN_N, 0.13, "S-node NOR with sen_b")
    add("pcsa_core", "XIS0Q XIS0P XIS1Q XIS1P", 0.6, 0.13, "S-node NOR series pull-up, light on the S nodes")
    add("pcsa_core", "XSENBN", 1.0, 0.13, "SEN buffer first stage, the column's SEN pin gate, skewed for the rise")
    add("pcsa_core", "XSENBP", 0.5, 0.13, "SEN buffer first stage")
    add("pcsa_core", "XSENN", 0.8, 0.13, "SEN buffer output pull-down: precharge starts with the 2 ns of SEN low to spare")
    add("pcsa_core", "XSENP", 3.0, 0.13,
        f"SEN buffer output pull-up into N1, the bit-line switches, the precharge release and the "
        f"decoder's four group gates; "
        f"{off_p13:.1f} nA/um off at ff")
    add("pcsa_core", "XLEBN XLEN", 2 * MIN_N, 0.13, "LE buffer, latch gates only")
    add("pcsa_core", "XLEBP", 0.5, 0.13, "LE buffer")
    add("pcsa_core", "XLEP", 0.5, 0.15, "LE buffer output, off in standby")
    add("pcsa_core", "XSETA XSETB XRSTA XRSTB", 2.5, 0.13,
        "latch set and reset stacks: two in series overpower the 1 um keeper PMOS at fs and -40 C")
    add("pcsa_core", "XKP1 XKP2", 1.0, 0.13,
        "latch keeper: completes the flip after a stack pulls the other side down, so it sets the latch delay")
    add("pcsa_core", "XKN1 XKN2", MIN_N, 0.13, "latch keeper")
    add("pcsa_core", "XOUTN", 1.0, 0.13, "DOUT driver into an inverter and 5 fF")
    add("pcsa_core", "XOUTP", 1.5, 0.13, "DOUT driver")

    #--- decoder
    add("decoder", "XNP XNT", 0.2, 0.13, "address pin buffer: the pin sees one small gate")
    add("decoder", "XPP XPT", 0.4, 0.15, "address pin buffer, PMOS at L = 0.15 um for standby leakage")
    add("decoder", "XNA XNB", 0.2, 0.13, "predecode NOR: parallel NMOS deselect the old line fast")
    add("decoder", "XPA XPB", 0.5, 0.13, "predecode NOR series pull-up, select has the 1 ns address setup")
    add("decoder", "XNS XNG", 0.6, 0.13, "write group NAND stack")
    add("decoder", "XPG XPS", MIN_P, 0.15, "write group NAND pull-up")
    add("decoder", "XPL", 1.2, 0.13, "write group line driver into four row gates and 3 fF")
    add("decoder", "XNL", 0.6, 0.13, "write group line pull-down")
    add("decoder", "XNRS XNRG", 0.8, 0.13, "read group NAND stack, on the core's sen_buf: it starts the RWL edge")
    add("decoder", "XPRG", MIN_P, 0.15, "read group NAND pull-up on the group select")
    add("decoder", "XPRS", 0.4, 0.13, "read group NAND pull-up on the strobe: RWL falls soon after sen_buf")
    add("decoder", "XPRL", 3.0, 0.13, "read group line: the supply of four RWL drivers, carries the selected RWL")
    add("decoder", "XNRL", 0.5, 0.13, "read group line pull-down")
    add("decoder", "XNR1 XNR2", 2 * MIN_N, 0.13, "row select NAND, static from the address")
    add("decoder", "XPR1 XPR2", 0.2, 0.15, "row select NAND pull-up")
    add("decoder", "XPR3", 1.6, 0.13,
        "RWL pass from the read group line: two read devices and 5 fF; its source is low in standby, so no leakage")
    add("decoder", "XNR3 XNR4", 2 * MIN_N, 0.13, "RWL pull-downs: deselected row, and any row outside a read")
    add("decoder", "XNW1", 0.4, 0.13, "write NAND stack")
    add("decoder", "XNW2", MIN_N * 2, 0.13, "write NAND stack, column-select device, light on the long column line")
    add("decoder", "XPW1", 0.5, 0.13, "write NAND pull-up on the group line: deselects the row into the 19 fF driver gates")
    add("decoder", "XPW2", 0.2, 0.13, "write NAND pull-up on the column select, light on the line that reads switch")
    add("decoder", "XPW3 XPW4", 4.0, 0.18,
        "series WWL pull-up of the C-element into the 10 um write select; the stack at L = 0.18 um leaks little")
    add("decoder", "XNW3 XNW4", 3.0, 0.13,
        "series WWL pull-down of the C-element, 1.5 um together: holds an idle WWL against a 150 fC strike on it; "
        "wider, their on gates leak about 3 nA/um2 in standby at ff")
    add("decoder", "XKIP", MIN_P, 0.13, "WWL keeper inverter")
    add("decoder", "XKIN", MIN_N, 0.13, "WWL keeper inverter")
    add("decoder", "XKP", MIN_P, 0.50, "weak WWL keeper high: holds the written row while one decode glitches")
    add("decoder", "XKN", MIN_P, 0.13, "WWL keeper low, below the 2 um of the pull-up stack")
    add("decoder", "XPV0 XPV1 XPV2 XPV3", 0.2, 0.13, "literal NAND pull-up")
    add("decoder", "XNV0 XNV1 XNV2 XNV3", 1.0, 0.13,
        "literal NAND stack of four: WWL rises about when the first decode's gate selects the row at ss")
    add("decoder", "XPZ1 XPO1", 1.5, 0.13,
        "write literal NOR series pull-up, on the pin or the zero line: 8 fF and eight NAND gates in 0.5 ns at ss")
    add("decoder", "XPZ2 XPO2", 1.5, 0.18,
        f"write literal NOR series pull-up on WEN, off in standby: L = 0.18 um ({off_p18:.1f} nA/um off at ff)")
    add("decoder", "XNZ1", 0.6, 0.13,
        "write literal NOR pull-down on the pin: holds the zero line low against a strike that would "
        "pull the written row's one line down")
    add("decoder", "XNO1", MIN_N, 0.13, "write literal NOR pull-down on the zero line")
    add("decoder", "XNZ2 XNO2", 2 * MIN_N, 0.13, "write literal NOR pull-down on WEN, holds both lines low outside a write")

    #--- input buffers
    add("pinbuf", "XWN1", 2 * MIN_N, 0.13, "pin gate")
    add("pinbuf", "XWP1", 0.5, 0.15, "pin gate, PMOS at L = 0.15 um for standby leakage")
    add("pinbuf", "XWN2", 1.0, 0.13, "WE driver into the H-bridge and the four write group gates")
    add("pinbuf", "XWP2", 2.0, 0.15, "WE driver")
    add("pinbuf", "XWN3", 1.0, 0.13, "WEN driver into the eight write literal gates, falls with WE_I")
    add("pinbuf", "XWP3", 2.0, 0.15, "WEN driver")
    add("pinbuf", "XDN1 XDN3", 2 * MIN_N, 0.13, "D pin gates, one for each side of the H-bridge")
    add("pinbuf", "XDP1 XDP3", 0.5, 0.15, "D pin gates, PMOS at L = 0.15 um for standby leakage")
    add("pinbuf", "XDN2 XDN4", 0.8, 0.13, "D drivers into the H-bridge's pull-up or pull-down gates")
    add("pinbuf", "XDP2 XDP4", 1.5, 0.15, "D drivers")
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
