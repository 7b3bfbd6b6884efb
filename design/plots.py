#---------------------------------------------------------------------------
# plots.py  datasheet waveform plots from signoff sim runs
#---------------------------------------------------------------------------
"""python3 design/plots.py [strikes] [reads]: writes doc/strike_tt.png and doc/read_corners.png
from signoff sim runs."""

import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "build" / "plots"
NODES = ("q", "qb", "s0", "s1")


def strike_waves(node, data, corner="tt_1p20V_25C"):
    """Time and the four node voltages and DOUT of one signoff sim strike run."""
    hits = [f"--at=hit_{name}={int(name == node)}" for name in NODES]
    out = PLOTS / f"strike_{node}_{data}"
    command = ["signoff", "sim", "signoff/cresa.toml", "strike_one", "--out", str(out),
               "--corner", corner, f"--at=data={data}", *hits]
    subprocess.run(command, cwd=ROOT, check=True, capture_output=True, text=True)
    found = sorted(out.glob("**/strike_waves.txt"))
    if len(found) != 1:
        raise FileNotFoundError(f"expected one strike_waves.txt under {out}, found {len(found)}")
    table = np.loadtxt(found[0])
    return table[:, 0], table[:, 1::2]


CORNERS = ("tt_1p20V_25C", "ss_1p08V_m40C", "ff_1p32V_85C", "sf_1p08V_85C", "fs_1p08V_m40C")


def read_waves(corner):
    """Time, SEN and both columns' DOUT of one signoff sim read run."""
    out = PLOTS / f"read_{corner}"
    command = ["signoff", "sim", "signoff/cresa.toml", "read", "--out", str(out), "--corner", corner]
    subprocess.run(command, cwd=ROOT, check=True, capture_output=True, text=True)
    found = sorted(out.glob("**/read_waves.txt"))
    if len(found) != 1:
        raise FileNotFoundError(f"expected one read_waves.txt under {out}, found {len(found)}")
    table = np.loadtxt(found[0])
    return table[:, 0], table[:, 1::2]


def plot_reads():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for corner in CORNERS:
        time, waves = read_waves(corner)
        for axis, column in zip(axes, (1, 2)):
            axis.plot(time * 1e9, waves[:, column], label=corner)
    for axis, title in zip(axes, ("DOUT, read of 0 after a 1", "DOUT, read of 1 after a 0")):
        axis.axvline(7.05, color="grey", linestyle=":", linewidth=0.8)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (ns)")
        axis.set_xlim(6.5, 10)
    axes[0].set_ylabel("V")
    axes[-1].legend(fontsize=7, loc="center right")
    figure.tight_layout()
    out = ROOT / "doc" / "read_corners.png"
    figure.savefig(out, dpi=90)
    print(f"wrote {out.relative_to(ROOT)}")


def plot_strikes():
    cases = (("qb", 0), ("s1", 0))
    figure, axes = plt.subplots(1, len(cases), figsize=(8, 3), sharey=True)
    for axis, (node, data) in zip(axes, cases):
        time, waves = strike_waves(node, data)
        for index, name in enumerate((*NODES, "dout")):
            axis.plot(time * 1e9, waves[:, index], label=name.upper() if name != "dout" else "DOUT")
        # The struck read follows a read of the other value; the strike lands
        # 1.7 ns after its SEN rise at 7.0 ns.
        axis.axvline(8.7, color="grey", linestyle=":", linewidth=0.8)
        axis.set_title(f"150 fC on {node.upper()}, data {data}, tt", fontsize=9)
        axis.set_xlabel("time (ns)")
        axis.set_xlim(4.5, 11.5)
    axes[0].set_ylabel("V")
    axes[-1].legend(fontsize=7, loc="center right")
    figure.tight_layout()
    out = ROOT / "doc" / "strike_tt.png"
    figure.savefig(out, dpi=90)
    print(f"wrote {out.relative_to(ROOT)}")


def main(argv):
    plots = {"strikes": plot_strikes, "reads": plot_reads}
    for name in argv or plots:
        plots[name]()


if __name__ == "__main__":
    main(sys.argv[1:])
