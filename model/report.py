#---------------------------------------------------------------------------
# report.py  make model: model figures per corner and plots
#---------------------------------------------------------------------------
"""python3 model/report.py [--config signoff/cresa.toml] [--jobs 3] [--offset-corners tt_1p20V_25C,...]

Runs through signoff sim, into build/model/: the model bench at every corner,
the offset trim search (40 samples at tt, or at each of --offset-corners),
the first-stage noise bench at every corner, the critical-charge search
of strike_one at tt, the S-node block runs at every corner and the search on
S0 at ss and ff. Prints the recovery, read error and critical charge per
corner, and draws doc/model_recovery.png and doc/model_error.png. Exits 1
when a run fails."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import cresa  # noqa: E402

CORNERS = ("tt_1p20V_25C", "ss_1p08V_m40C", "ff_1p32V_85C", "sf_1p08V_85C", "fs_1p08V_m40C")
TYPICAL = "tt_1p20V_25C"
PAIR_LOW, PAIR_HIGH = 3.47e3, 4.51e3

SAMPLES     = 40
NOISE_BAND  = 1 / (2 * 0.3e-9)   # brick wall of the noise bench, 1 / (2 x 0.3 ns)
CHARGE_MAX  = 3000               # fC, bound of the critical-charge search
CHARGE_STEPS = 9                 # bisection steps, about 6 fC at 3 pC
STRUCK_NODES = ("q", "qb", "s0", "s1")
MODEL_FIGURES = ("model_recovery0_ns", "model_recovery1_ns", "tran_recovery0_ns", "tran_recovery1_ns",
                 "c_q0_ff", "c_q1_ff", "c_bl_ff", "i_d0_ua", "i_d1_ua", "t_f0_ns", "t_f1_ns")
SNODE_FIGURES = ("c_n_ff", "i_d_ua", "t_f_ns")
SNODE_SEARCHED = ("ss_1p08V_m40C", "ff_1p32V_85C")   # corners of the S0 bisection besides tt


class ReportError(RuntimeError):
    pass


#--- signoff runs ------------------------------------------------------------------

def simulate(config, bench, out, corners, jobs, at=(), samples=None):
    """One signoff sim call; the figures of each run folder, keyed by its name."""
    folder = ROOT / out
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "-j", str(jobs),
               "--out", out]
    for setting in at:
        command += ["--at", setting]
    if samples is not None:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise ReportError(f"{bench}: signoff sim exit {done.returncode}: {(done.stdout + done.stderr)[-400:]}")

    runs = {}
    for log in sorted(folder.glob(f"spec/{bench}/*/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        text = log.read_text()
        if re.search(r"(?im)^\s*error\b|fatal|timestep too small", text):
            raise ReportError(f"{bench}: {log.relative_to(ROOT)} holds an error")
        runs[log.parent.name] = {name: float(value) for name, value in
                                 re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}
    if not runs:
        raise ReportError(f"{bench}: no run logs under {out} ({done.stdout[-300:]})")
    return runs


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

def strike_settings(node, data, charge_fc):
    flags = [f"hit_{other}={int(other == node)}" for other in STRUCK_NODES]
    return [f"charge={charge_fc:.1f}f", f"data={data}", *flags]


def flips(config, node, data, charge_fc, step, corner=TYPICAL, folder="build/model/qc"):
    out = f"{folder}/{node}_d{data}_{step}" if corner == TYPICAL else f"{folder}/{corner}/{node}_d{data}_{step}"
    runs = simulate(config, "strike_one", out, (corner,), 1, strike_settings(node, data, charge_fc))
    if len(runs) != 1:
        raise ReportError(f"strike_one: {len(runs)} runs in {out}")
    errors = next(iter(runs.values())).get("errors")
    if errors not in (0.0, 1.0):
        raise ReportError(f"strike_one: errors = {errors} in {out}")
    return errors == 1.0


def bisect_charge(config, node, data, corner=TYPICAL, folder="build/model/qc"):
    """Smallest charge that flips the captured bit, or None where the bound
    does not flip it."""
    if not flips(config, node, data, CHARGE_MAX, "bound", corner, folder):
        return None
    low, high = 0.0, float(CHARGE_MAX)
    for step in range(CHARGE_STEPS):
        middle = 0.5 * (low + high)
        if flips(config, node, data, middle, step, corner, folder):
            high = middle
        else:
            low = middle
    return high


def critical_charge_search(config):
    """bisect_charge per node and data at tt."""
    return {(node, data): bisect_charge(config, node, data) for node in STRUCK_NODES for data in (0, 1)}


def model_charge(row, data, vdd, q_restore=0.0):
    """Qc of Q in fC from the model bench's block figures."""
    return 1e15 * cresa.critical_charge(row[f"c_q{data}_ff"] * 1e-15, vdd, row[f"i_d{data}_ua"] * 1e-6,
                                        row[f"t_f{data}_ns"] * 1e-9, q_restore * 1e-15)


def snode_fit(blocks, measured):
    """Q_R of S0 (data 1) fitted at tt, and Qc in fC predicted at every corner."""
    if measured is None:
        raise ReportError(f"S0 does not flip below {CHARGE_MAX} fC at {TYPICAL}, so Q_R cannot be fitted")
    figures = {}
    for corner in blocks:
        c_node, i_d, t_flip = (figure(blocks, corner, name) for name in SNODE_FIGURES)
        figures[corner] = (c_node * 1e-15, corner_vdd(corner), i_d * 1e-6, t_flip * 1e-9)
    q_restore, charges = cresa.corner_charges(figures, measured * 1e-15, TYPICAL)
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


def plot_error(means, sigmas, searched, path):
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
        if corner in searched:
            axes.annotate(corner.split("_")[0], (sigma, max(points[1], 1e-300)), fontsize=6,
                          textcoords="offset points", xytext=(3, 3))
    axes.axvline(sigmas[TYPICAL], color="grey", linewidth=0.8, linestyle=":")
    axes.set_xscale("log")
    axes.set_ylim(1e-16, 1)
    axes.set_xlabel("PCSA input-referred offset and noise sigma (Ohm)")
    axes.set_ylabel("read error probability")
    axes.set_title(f"curves at the tt offset mean, {mean:.0f} Ohm; dots at each corner's own", fontsize=8)
    axes.legend(fontsize=7)
    figure_.tight_layout()
    figure_.savefig(path, dpi=100)


#--- report ------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--config", default="signoff/cresa.toml")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--offset-corners", default=TYPICAL,
                        help="corners of the trim search, with commas; about 5 minutes each on 3 cores")
    options = parser.parse_args()
    searched = options.offset_corners.split(",")
    if TYPICAL not in searched or not set(searched) <= set(CORNERS):
        raise ReportError(f"--offset-corners must hold {TYPICAL} and known corners only")

    table = model_figures(options.config, options.jobs)
    offsets = {corner: offset_statistics(options.config, options.jobs, corner) for corner in searched}
    offset = offsets[TYPICAL]
    noise = noise_figures(options.config, options.jobs)
    charges = critical_charge_search(options.config)
    snode = snode_figures(options.config, options.jobs)
    snode_tran = {TYPICAL: charges["s0", 1]}
    for corner in SNODE_SEARCHED:
        snode_tran[corner] = bisect_charge(options.config, "s0", 1, corner)

    #--- recovery
    print("1 Recovery of Q after 150 fC (ns), worst of data 0 and 1")
    print(f"{'corner':<15} {'model':>8} {'tran':>8}")
    for corner, row in table.items():
        model = max(row["model_recovery0_ns"], row["model_recovery1_ns"])
        tran = max(row["tran_recovery0_ns"], row["tran_recovery1_ns"])
        print(f"{corner:<15} {model:8.3f} {tran:8.3f}")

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
    print("3 Read error per corner, in Ohm of load difference; 'offset from' names the trim search used")
    print(f"{'corner':<15} {'offset from':<15} {'noise':>6} {'shot':>6} {'sigma':>7} {'P 3.47/4.51':>12} {'P R_P/R_AP':>11}")
    sigmas, means = {}, {}
    for corner in CORNERS:
        found = offsets.get(corner, offset)
        shot = cresa.shot_noise_ohm(noise[corner]["read_ua"] * 1e-6, NOISE_BAND)
        sigma = cresa.offset_sigma(found["sigma_ohm"], cresa.offset_sigma(noise[corner]["noise_ohm"], shot))
        sigmas[corner], means[corner] = sigma, found["mean_ohm"]
        pair = cresa.read_error(PAIR_LOW, PAIR_HIGH, found["mean_ohm"], sigma)
        spread = cresa.pair_read_error(found["mean_ohm"], sigma)
        print(f"{corner:<15} {found['from']:<15} {noise[corner]['noise_ohm']:6.1f} {shot:6.1f} {sigma:7.1f}"
              f" {pair:12.3g} {spread:11.3g}")

    #--- critical charge
    print()
    print(f"4 Critical charge at {TYPICAL} (strike_one, bisection to {CHARGE_MAX} fC)")
    print(f"{'node':<6} {'data 0 (fC)':>12} {'data 1 (fC)':>12}")
    for node in STRUCK_NODES:
        shown = [f"> {CHARGE_MAX}" if charges[node, data] is None else f"{charges[node, data]:.0f}"
                 for data in (0, 1)]
        print(f"{node.upper():<6} {shown[0]:>12} {shown[1]:>12}")
    print("The model bench extracts C_N, I_D and T_F for Q alone, so Q_R is fitted on Q; where Q")
    print(f"does not flip below {CHARGE_MAX} fC, Q_R and the predicted Qc are lower bounds.")
    print()
    print("Qc of Q (fC) = C_Q VDD + I_D T_F + Q_R, from the model bench's block runs")
    restore = {}
    for data in (0, 1):
        base = model_charge(table[TYPICAL], data, corner_vdd(TYPICAL))
        measured = charges["q", data]
        if measured is None:
            restore[data] = (CHARGE_MAX - base, ">")
        else:
            restore[data] = (measured - base, "=")
        print(f"data {data}: Q_R {restore[data][1]} {restore[data][0]:.0f} fC at {TYPICAL}")
    print(f"{'corner':<15} {'Qc d0 model':>12} {'Qc d1 model':>12} {'Qc tran':>10}")
    for corner, row in table.items():
        cells = []
        for data in (0, 1):
            value, relation = restore[data]
            predicted = model_charge(row, data, corner_vdd(corner), value)
            cells.append(f"{'> ' if relation == '>' else ''}{predicted:.0f}")
        if corner == TYPICAL:
            tran = " / ".join(f"> {CHARGE_MAX}" if charges['q', d] is None else f"{charges['q', d]:.0f}"
                              for d in (0, 1))
        else:
            tran = "not run"
        print(f"{corner:<15} {cells[0]:>12} {cells[1]:>12} {tran:>10}")

    #--- S-node fit
    q_restore, predicted = snode_fit(snode, snode_tran[TYPICAL])
    print()
    print("Qc of S0, data 1 (fC) = C_N VDD + I_D T_F + Q_R, from the snode bench's block runs")
    print("(I_D with S0 and S1 held at 0 V, T_F from SEN rise to a 90 % split of S0 and S1)")
    print(f"Q_R = {q_restore:.0f} fC, fitted at {TYPICAL}")
    print(f"{'corner':<15} {'C_N (fF)':>9} {'I_D (uA)':>9} {'T_F (ns)':>9} {'Qc model':>9} {'Qc tran':>9} {'diff':>7}")
    for corner, row in snode.items():
        tran = snode_tran.get(corner)
        if corner not in snode_tran:
            shown, diff = "not run", ""
        elif tran is None:
            shown, diff = f"> {CHARGE_MAX}", ""
        else:
            shown, diff = f"{tran:.0f}", f"{100 * (predicted[corner] - tran) / tran:+.0f} %"
        print(f"{corner:<15} {row['c_n_ff']:9.1f} {row['i_d_ua']:9.0f} {row['t_f_ns']:9.3f}"
              f" {predicted[corner]:9.0f} {shown:>9} {diff:>7}")

    plot_recovery(table, ROOT / "doc" / "model_recovery.png")
    plot_error(means, sigmas, searched, ROOT / "doc" / "model_error.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReportError, cresa.ModelError, OSError, ValueError) as problem:
        print(f"make model: {problem}", file=sys.stderr)
        sys.exit(1)
