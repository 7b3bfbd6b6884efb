#---------------------------------------------------------------------------
# plots.py  datasheet waveform plots from hand runs
#---------------------------------------------------------------------------
"""Writes doc/strike_tt.png: the four core nodes under a 150 fC strike at tt."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

NODES = ("q", "qb", "s0", "s1")


def strike_waves(node, data, corner="tt"):
    """Time and the four node voltages of one strike run."""
    folder = spice.ROOT / "build" / "plots" / f"strike_{node}_{data}_{corner}"
    text = spice.inline(spice.ROOT / "benches" / "strike_one.sp")
    probes = " ".join(f"v(x0.xcore.{name})" for name in NODES)
    text = text.replace(".endc", f"wrdata waves.txt {probes} v(dout0)\n.endc", 1)
    spice.run(text, folder, "strike_one", {"corner": corner, f"hit_{node}": 1, "data": data})
    table = np.loadtxt(folder / "waves.txt")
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
    out = spice.ROOT / "doc" / "strike_tt.png"
    figure.savefig(out, dpi=90)
    print(f"wrote {out.relative_to(spice.ROOT)}")


if __name__ == "__main__":
    main()
