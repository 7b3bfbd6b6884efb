#---------------------------------------------------------------------------
# tables.py  gm/ID, current and delay tables of sg13_lv
#---------------------------------------------------------------------------
"""Writes build/tables/CORNER.csv from ngspice sweeps, one run per corner."""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

OUT = spice.ROOT / "build" / "tables"
LENGTHS = (0.13, 0.18, 0.25, 0.5)
STEP = 0.01

#--- deck --------------------------------------------------------------------

DEVICES = "\n".join(
    f"XN{index} dn{index} gn 0 0 sg13_lv_nmos w=1u l={length}u ng=1\n"
    f"VDN{index} dn{index} 0 {{vdd/2}}\n"
    f"XP{index} dp{index} gp vdd vdd sg13_lv_pmos w=1u l={length}u ng=1\n"
    f"VDP{index} dp{index} 0 {{vdd/2}}\n"
    for index, length in enumerate(LENGTHS))

DECK = f"""\
vdd vdd 0 {{vdd}}
vgn gn 0 0
vgp gp 0 {{vdd}}
{DEVICES}
*--- fanout-of-4 inverter chain ---------------------------------------------
vin in 0 pwl(0 0 100p 0 150p {{vdd}} 1.1n {{vdd}} 1.15n 0)
xi0 a in vdd 0 sg13g2_inv_1
xi1 b a vdd 0 sg13g2_inv_1
xl1 l1 b vdd 0 sg13g2_inv_1
xl2 l2 b vdd 0 sg13g2_inv_1
xl3 l3 b vdd 0 sg13g2_inv_1
xi2 c b vdd 0 sg13g2_inv_1
.control
dc vgn 0 {{vdd}} {STEP} 
wrdata nmos_vds_half.txt {' '.join(f'i(vdn{i})' for i in range(len(LENGTHS)))}
dc vgp {{vdd}} 0 -{STEP}
wrdata pmos_vds_half.txt {' '.join(f'i(vdp{i})' for i in range(len(LENGTHS)))}
alter vdn0 dc = {{vdd/2+0.05}}
alter vdn1 dc = {{vdd/2+0.05}}
alter vdn2 dc = {{vdd/2+0.05}}
alter vdn3 dc = {{vdd/2+0.05}}
alter vdp0 dc = {{vdd/2-0.05}}
alter vdp1 dc = {{vdd/2-0.05}}
alter vdp2 dc = {{vdd/2-0.05}}
alter vdp3 dc = {{vdd/2-0.05}}
dc vgn 0 {{vdd}} {STEP}
wrdata nmos_vds_up.txt {' '.join(f'i(vdn{i})' for i in range(len(LENGTHS)))}
dc vgp {{vdd}} 0 -{STEP}
wrdata pmos_vds_up.txt {' '.join(f'i(vdp{i})' for i in range(len(LENGTHS)))}
alter vdn0 dc = {{vdd}}
alter vdn1 dc = {{vdd}}
alter vdn2 dc = {{vdd}}
alter vdn3 dc = {{vdd}}
alter vdp0 dc = 0
alter vdp1 dc = 0
alter vdp2 dc = 0
alter vdp3 dc = 0
dc vgn 0 {{vdd}} {STEP}
wrdata nmos_vds_full.txt {' '.join(f'i(vdn{i})' for i in range(len(LENGTHS)))}
dc vgp {{vdd}} 0 -{STEP}
wrdata pmos_vds_full.txt {' '.join(f'i(vdp{i})' for i in range(len(LENGTHS)))}
alter vdn0 dc = 0.05
alter vdn1 dc = 0.05
alter vdn2 dc = 0.05
alter vdn3 dc = 0.05
alter vdp0 dc = {{vdd-0.05}}
alter vdp1 dc = {{vdd-0.05}}
alter vdp2 dc = {{vdd-0.05}}
alter vdp3 dc = {{vdd-0.05}}
dc vgn 0 {{vdd}} {STEP}
wrdata nmos_vds_lin.txt {' '.join(f'i(vdn{i})' for i in range(len(LENGTHS)))}
dc vgp {{vdd}} 0 -{STEP}
wrdata pmos_vds_lin.txt {' '.join(f'i(vdp{i})' for i in range(len(LENGTHS)))}
tran 1p 2n
meas tran fo4_rise_s trig v(a) val=0.5 fall=1 targ v(b) val=0.5 rise=1
meas tran fo4_fall_s trig v(a) val=0.5 rise=1 targ v(b) val=0.5 fall=1
.endc
"""


def sweep(path):
    """wrdata columns: (gate voltage, [current per device])."""
    data = np.loadtxt(path)
    gate = data[:, 0]
    currents = data[:, 1::2]
    return gate, currents


def corner_table(name):
    folder = OUT / name
    entry = spice.corner(name)
    vdd = float(entry["vdd"])
    deck = DECK.replace("val=0.5", f"val={vdd / 2}")
    for expression, value in (("{vdd/2+0.05}", vdd / 2 + 0.05), ("{vdd/2-0.05}", vdd / 2 - 0.05), ("{vdd-0.05}", vdd - 0.05), ("{vdd}", vdd)):
        deck = deck.replace(f"dc = {expression}", f"dc = {value:.4f}")
    deck = deck.replace("dc vgn 0 {vdd}", f"dc vgn 0 {vdd}").replace("dc vgp {vdd} 0", f"dc vgp {vdd} 0")
    log = spice.run(deck, folder, "tables", {"corner": name}, timeout=600, mtj=False)
    values = spice.figures(log)
    if "fo4_rise_s" not in values or "fo4_fall_s" not in values:
        raise spice.SpiceError(f"{name}: FO4 measure missing")
    fo4_ps = 1e12 * (values["fo4_rise_s"] + values["fo4_fall_s"]) / 2
    rows = []
    for kind in ("nmos", "pmos"):
        gate, half = sweep(folder / f"{kind}_vds_half.txt")
        _, up = sweep(folder / f"{kind}_vds_up.txt")
        _, full = sweep(folder / f"{kind}_vds_full.txt")
        _, linear = sweep(folder / f"{kind}_vds_lin.txt")
        vgs = gate if kind == "nmos" else vdd - gate
        for column, length in enumerate(LENGTHS):
            current = np.abs(half[:, column])
            gm = np.abs(np.gradient(current, vgs))
            gds = np.abs(np.abs(up[:, column]) - current) / 0.05
            off_na = 1e9 * abs(full[np.argmin(np.abs(vgs)), column])
            on_ua = 1e6 * abs(full[np.argmax(vgs), column])
            ron_ohm_um = 0.05 / abs(linear[np.argmax(vgs), column])
            for index in range(len(vgs)):
                if current[index] <= 0:
                    continue
                rows.append({
                    "device": f"sg13_lv_{kind}", "l_um": length, "vgs": round(float(vgs[index]), 4),
                    "id_ua_per_um": 1e6 * current[index],
                    "gm_id": gm[index] / current[index],
                    "gm_gds": gm[index] / gds[index] if gds[index] > 0 else float("inf"),
                    "off_na_per_um": off_na, "on_ua_per_um": on_ua, "ron_ohm_um": ron_ohm_um, "fo4_ps": fo4_ps,
                })
    path = OUT / f"{name}.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return path, fo4_ps


def main(names):
    OUT.mkdir(parents=True, exist_ok=True)
    for name in names or list(spice.corners()):
        path, fo4_ps = corner_table(name)
        print(f"{name}: {path.relative_to(spice.ROOT)} (FO4 {fo4_ps:.1f} ps)")


if __name__ == "__main__":
    main(sys.argv[1:])
