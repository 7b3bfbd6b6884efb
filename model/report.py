#---------------------------------------------------------------------------
# report.py  make model: model figures per corner and plots
#---------------------------------------------------------------------------
"""python3 model/report.py [--config signoff/cresa.toml] [--jobs 3] [--offset-corners tt_1p20V_25C,...]"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import cresa  # noqa: E402
from runs import RunError, simulate  # noqa: E402

CORNERS = ("tt_1p20V_25C", "ss_1p08V_m40C", "ff_1p32V_85C", "sf_1p08V_85C", "fs_1p08V_m40C")
TYPICAL = "tt_1p20V_25C"
PAIR_LOW, PAIR_HIGH = 3.47e3, 4.51e3

SAMPLES     = 40
NOISE_BAND  = 1 / (2 * 0.3e-9)   # brick wall of the noise bench, 1 / (2 x 0.3 ns)
MODEL_FIGURES = ("model_recovery0_ns", "model_recovery1_ns", "tran_recovery0_ns", "tran_recovery1_ns",
                 "model_recovery75_ns", "tran_recovery75_ns", "recovery_err75_pct")
SNODE_FIGURES = ("c_n_ff", "i_d_ua", "t_f_ns", "qc_fc")


class ReportError(RunError):
    pass


def figure(runs, key, name):
    if key not in runs:
        raise ReportError(f"no run {key}")
    if name not in runs[key]:
        raise ReportError(f"run {key} printed no {name}")
    return runs[key][name]


#--- model bench -------------------------------------------------------------------

def model_figures(config, jobs):
    runs = simulate(config, "model", "build/model/bench", CORNERS, jobs)
    return {corner: {name: figure(runs, corner, name) for name in MODEL_FIGURES} for corner in CORNERS}


def snode_figures(config, jobs):
    runs = simulate(config, "snode", "build/model/snode", CORNERS, jobs)
    return {corner: {name: figure(runs, corner, name) for name in SNODE_FIGURES} for corner in CORNERS}


#--- offset and noise ----------------------------------------------------------------

def offset_statistics(config, jobs, corner):
    runs = simulate(config, "offset", f"build/model/offset/{corner}", (corner,), jobs, samples=SAMPLES)
    keys = [key for key in runs if re.fullmatch(rf"{corner}_sample_\d+", key)]
    if len(keys) != SAMPLES:
        raise ReportError(f"offset: {len(keys)} samples of {SAMPLES} at {corner}")
    for key in keys:
        if figure(runs, key, "bracketed") != 1:
            raise ReportError(f"offset: {key} flips outside the search range")
    ohm = cresa.sample_statistics([figure(runs, key, "offset_ohm") for key in keys])
    amp = cresa.sample_statistics([figure(runs, key, "offset_ua") for key in keys])
    return {"mean_ohm": ohm[0], "sigma_ohm": ohm[1], "mean_ua": amp[0], "sigma_ua": amp[1], "from": corner}


def noise_figures(config, jobs):
    runs = simulate(config, "noise", "build/model/noise", CORNERS, jobs)
    return {corner: {name: figure(runs, corner, name) for name in ("noise_ohm", "noise_ua", "read_ua")}
            for corner in CORNERS}


#--- critical charge -----------------------------------------------------------------

def snode_fit(blocks):
    """Q_R of the high S node fitted over every corner's bisected Qc, and Qc
    in fC predicted at each."""
    figures, measured = {}, {}
    for corner in blocks:
        c_node, i_d, t_flip, qc = (figure(blocks, corner, name) for name in SNODE_FIGURES)
        figures[corner] = (c_node * 1e-15, corner_vdd(corner), i_d * 1e-6, t_flip * 1e-9)
        measured[corner] = qc * 1e-15
    q_restore, charges = cresa.corner_charges(figures, measured)
    return 1e15 * q_restore, {corner: 1e15 * charge for corner, charge in charges.items()}


def corner_vdd(corner):
    return float(re.search(r"_(\d)p(\d+)V_", corner).expand(r"\1.\2"))


#--- plots -------------------------------------------------------------------------

def plot_recovery(table, path):
    figure_, axes = plt.subplots(figsize=(6.4, 3.2))
    where = range(len(table))
    for data, marker in ((0, "o"), (1, "s")):
        axes.plot(where, [row[f"tran_recovery{data}_ns"] for row in table.values()], marker,
                  color="k", fillstyle="none", label=f"transistors, data {data}")
        axes.plot(where, [row[f"model_recovery{data}_ns"] for row in table.values()], marker,
                  color="tab:blue", label=f"model, data {data}")
    axes.axhline(1.0, color="tab:red", linestyle="--", linewidth=1, label="limit")
    axes.set_xticks(list(where), [name.split("_")[0] for name in table])
    axes.set_ylabel("recovery of Q (ns)")
    axes.set_ylim(0, 1.2)
    axes.legend(fontsize=7, ncol=3, loc="upper center")
    figure_.tight_layout()
    figure_.savefig(path, dpi=100)


def plot_error(means, sigmas, path):
    grid = [10 ** (1 + 3 * step / 100) for step in range(101)]
    mean = means[TYPICAL]
    figure_, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.semilogy(grid, [max(cresa.read_error(PAIR_LOW, PAIR_HIGH, mean, s), 1e-300) for s in grid],
                  label="3.47 / 4.51 kOhm pair")
    axes.semilogy(grid, [max(cresa.pair_read_error(mean, s), 1e-300) for s in grid],
                  label="R_P / R_AP with MTJ spread")
    for corner, sigma in sigmas.items():
        points = (cresa.read_error(PAIR_LOW, PAIR_HIGH, means[corner], sigma),
                  cresa.pair_read_error(means[corner], sigma))
        axes.plot([sigma, sigma], [max(point, 1e-300) for point in points], "k.")
        axes.annotate(corner.split("_")[0], (sigma, max(points[1], 1e-300)), fontsize=6,
                      textcoords="offset points", xytext=(3, 3))
    axes.axvline(sigmas[TYPICAL], color="grey", linewidth=0.8, linestyle=":")
    axes.set_xscale("log")
    axes.set_ylim(1e-16, 1)
    axes.set_xlabel("PCSA input-referred offset and noise sigma (Ohm)")
    axes.set_ylabel("read error probability")
    axes.set_title(f"curves at the tt offset mean, {mean:.0f} Ohm; dots at each corner's own mean and sigma", fontsize=8)
    axes.legend(fontsize=7)
    figure_.tight_layout()
    figure_.savefig(path, dpi=100)


#--- report ------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--config", default="signoff/cresa.toml")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--offset-corners", default=",".join(CORNERS),
                        help="corners of the trim search, with commas; about 5 minutes each on 3 cores")
    options = parser.parse_args()
    searched = options.offset_corners.split(",")
    if TYPICAL not in searched or not set(searched) <= set(CORNERS):
        raise ReportError(f"--offset-corners must hold {TYPICAL} and known corners only")

    table = model_figures(options.config, options.jobs)
    offsets = {corner: offset_statistics(options.config, options.jobs, corner) for corner in searched}
    noise = noise_figures(options.config, options.jobs)
    snode = snode_figures(options.config, options.jobs)

    #--- recovery
    print("1 Recovery of Q (ns), worst of data 0 and 1, at 150 and 75 fC")
    print(f"{'corner':<15} {'model 150':>10} {'tran 150':>9} {'model 75':>9} {'tran 75':>8} {'diff 75':>8}")
    for corner, row in table.items():
        model = max(row["model_recovery0_ns"], row["model_recovery1_ns"])
        tran = max(row["tran_recovery0_ns"], row["tran_recovery1_ns"])
        print(f"{corner:<15} {model:10.3f} {tran:9.3f} {row['model_recovery75_ns']:9.3f}"
              f" {row['tran_recovery75_ns']:8.3f} {row['recovery_err75_pct']:7.1f}%")

    #--- offset, noise and read error
    print()
    print(f"2 PCSA offset from the trim search, {SAMPLES} samples a corner")
    print(f"{'corner':<15} {'mean (Ohm)':>11} {'sigma (Ohm)':>12} {'sigma (uA)':>11}")
    for corner, found in offsets.items():
        print(f"{corner:<15} {found['mean_ohm']:11.1f} {found['sigma_ohm']:12.1f} {found['sigma_ua']:11.2f}")
    print("The noise is an estimate: a .noise analysis at a held operating point (Q and QB at 0.8 VDD),")
    print("because ngspice has no periodic noise analysis, integrated from 10 kHz to 1.67 GHz. The MTJ")
    print("model has no noise source, so its shot noise is added here from 2qI over the same band.")
    print()
    print("3 Read error per corner, in Ohm of load difference, each from its own trim search")
    print(f"{'corner':<15} {'offset from':<15} {'noise':>6} {'shot':>6} {'sigma':>7} {'P 3.47/4.51':>12} {'P R_P/R_AP':>11}")
    sigmas, means = {}, {}
    for corner in CORNERS:
        if corner not in offsets:
            print(f"{corner:<15} not searched")
            continue
        found = offsets[corner]
        shot = cresa.shot_noise_ohm(noise[corner]["read_ua"] * 1e-6, NOISE_BAND)
        sigma = cresa.offset_sigma(found["sigma_ohm"], cresa.offset_sigma(noise[corner]["noise_ohm"], shot))
        sigmas[corner], means[corner] = sigma, found["mean_ohm"]
        pair = cresa.read_error(PAIR_LOW, PAIR_HIGH, found["mean_ohm"], sigma)
        spread = cresa.pair_read_error(found["mean_ohm"], sigma)
        print(f"{corner:<15} {found['from']:<15} {noise[corner]['noise_ohm']:6.1f} {shot:6.1f} {sigma:7.1f}"
              f" {pair:12.3g} {spread:11.3g}")

    #--- S-node critical charge
    q_restore, predicted = snode_fit(snode)
    print()
    print("4 Critical charge of the high S node (fC): Qc = C_N VDD + I_D T_F + Q_R")
    print("(I_D with both S nodes held at 0 V, T_F the S pair's flip from the struck node's threshold")
    print("to its partner's, Qc bisected to 8 fC on DOUT)")
    print(f"Q_R = {q_restore:.0f} fC, least squares over {len(snode)} corners")
    print(f"{'corner':<15} {'C_N (fF)':>9} {'I_D (uA)':>9} {'T_F (ps)':>9} {'Qc model':>9} {'Qc tran':>9} {'diff':>7}")
    for corner, row in snode.items():
        tran = row["qc_fc"]
        print(f"{corner:<15} {row['c_n_ff']:9.1f} {row['i_d_ua']:9.0f} {1e3 * row['t_f_ns']:9.1f}"
              f" {predicted[corner]:9.0f} {tran:9.0f} {100 * (predicted[corner] - tran) / tran:+6.0f} %")

    plot_recovery(table, ROOT / "doc" / "model_recovery.png")
    plot_error(means, sigmas, ROOT / "doc" / "model_error.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, cresa.ModelError, OSError, ValueError) as problem:
        print(f"make model: {problem}", file=sys.stderr)
        sys.exit(1)
