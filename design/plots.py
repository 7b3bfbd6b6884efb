#---------------------------------------------------------------------------
# plots.py  datasheet waveform plots from signoff sim runs
#---------------------------------------------------------------------------
"""Writes doc/strike_tt.png: the four core nodes under a 150 fC strike at tt, from signoff sim."""

import subprocess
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


def main():
    cases = (("qb", 0), ("s1", 0))
    figure, axes = plt.subplots(1, len(cases), figsize=(8, 3), sharey=True)
    for axis, (node, data) in zip(axes, cases):
        time, waves = strike_waves(node, data)
        for index, name in enumerate((*NODES, "dout")):
            axis.plot(time * 1e9, waves[:, index], label=name.upper() if name != "dout" else "DOUT")
        axis.axvline(2.7, color="grey", linestyle=":", linewidth=0.8)
        axis.set_title(f"150 fC on {node.upper()}, data {data}, tt", fontsize=9)
        axis.set_xlabel("time (ns)")
        axis.set_xlim(0.5, 5.5)
    axes[0].set_ylabel("V")
    axes[-1].legend(fontsize=7, loc="center right")
    figure.tight_layout()
    out = ROOT / "doc" / "strike_tt.png"
    figure.savefig(out, dpi=90)
    print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
