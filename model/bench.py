#---------------------------------------------------------------------------
# bench.py  model bench: block runs, model and Q strike
#---------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402
import cresa  # noqa: E402

CHARGES = (150e-15, 75e-15)   # the strike rows' charge, and half of it
KICK   = 3e-15      # 2 mA for 1.5 ps, fast against every restore path


class BenchError(RuntimeError):
    pass


#--- decks -------------------------------------------------------------------

# The strike benches' own slice and read cycle, read from benches/ without
# the slice's .include lines, so that the deck takes pcsa_core, bitcell,
# hbridge and the decoder's read path from $SIGNOFF_NETLIST alone. As there,
# row 1 holds the other value and is read first; the struck read of row 0
# starts at 7.0 ns and its strike lands at 8.7 ns.
BENCHES = ROOT / "benches"


def slice_text():
    cells = [line for line in (BENCHES / "column_slice.sp").read_text().splitlines()
             if not line.lower().startswith(".include")]
    cycle = (BENCHES / "strike_cycle.sp").read_text()
    return ("\n".join(cells) + "\n.param t_sen2=7n t_strike=8.7n\n" + cycle
            + "x0  a0_in sen_in le_in dout0 vdd vbench  column_slice  data={data}\n")


SLICE = slice_text()


def deck(title, data, body):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return (f"* {title}\n.include \"{header}\"\n.include \"{netlist}\"\n{spice.stdcells(SLICE)}\n"
            f".param data={data}\n{SLICE}\n{body}\n.end\n")


def strike_body(data, charge):
    # Away from the stored value, 1.7 ns after the struck read's SEN; recovered
    # means inside the band from the last miss until the latch closes at 10.7 ns.
    direction = "0 x0.xcore.q" if data == 0 else "x0.xcore.q 0"
    return f"""
istrike {direction} exp(0 {{{charge}/100p}} 8.7n 50p 8.7n 150p)
.control
save v(vdd) v(x0.xcore.q) v(x0.xcore.qb) v(x0.bl) v(x0.xcore.s0) v(x0.xcore.s1)
tran 2p 10.8n 0 5p
let supply = vecmax(v(vdd))
let rail   = {data} * supply
let window = (time ge 8.7n) and (time le 10.7n)
let miss   = abs(v(x0.xcore.q) - rail) gt (0.1 * supply)
let last   = vecmax(miss * window * (time - 8.7n))
let tran_recovery_s = last
let q_swing_v = vecmax(abs(v(x0.xcore.q) - rail) * window)
print tran_recovery_s q_swing_v
wrdata strike_waves.txt v(x0.xcore.q) v(x0.xcore.qb) v(x0.bl) v(x0.xcore.s0) v(x0.xcore.s1)
.endc
"""


def blocks_body(data):
    # Three runs of the two reads. Q is switched onto a source at the far rail,
    # then at the band edge, 8.7 ns in, for I_D, V_BL and I_band. The third
    # run kicks Q and then BL with a small charge for C_Q and C_BL, and
    # times the first stage from SEN to a 90 % split of Q and QB.
    away = 1 - 2 * data
    vdd = float(os.environ["SIGNOFF_VDD"])
    full = (1 - data) * vdd
    band = data * vdd + away * 0.1 * vdd
    return f"""
.param force_level=0 force_on=1
.model model_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vclose  close  0  pwl(0 0 8.7n 0 8.71n {{force_on}})
vforce  force  0  {{force_level}}
sforce  force  x0.xcore.q  close 0  model_switch
ikickq  0  x0.xcore.q  pwl(0 0 8.9n 0 8.9005n {{2m*{away}*(1-force_on)}} 8.9015n {{2m*{away}*(1-force_on)}} 8.902n 0)
ikickb  0  x0.bl       pwl(0 0 9.4n 0 9.4005n {{2m*{away}*(1-force_on)}} 9.4015n {{2m*{away}*(1-force_on)}} 9.402n 0)
.control
save v(vdd) v(x0.xcore.q) v(x0.xcore.qb) v(x0.bl) v(x0.sen) i(vforce)
alterparam force_level={full}
reset
tran 1p 9.0n 0 5p
let supply = vecmax(v(vdd))
meas tran id_full_a avg i(vforce) from=8.8n to=8.95n
meas tran vbl_full_v avg v(x0.bl) from=8.8n to=8.95n
alterparam force_level={band}
reset
tran 1p 9.0n 0 5p
meas tran id_band_a avg i(vforce) from=8.8n to=8.95n
meas tran vbl_band_v avg v(x0.bl) from=8.8n to=8.95n
alterparam force_on=0
reset
tran 1p 9.6n 0 5p
let supply = vecmax(v(vdd))
meas tran vq_before find v(x0.xcore.q) at=8.9n
meas tran vq_after  find v(x0.xcore.q) at=8.902n
meas tran vbl_before find v(x0.bl) at=9.4n
meas tran vbl_after  find v(x0.bl) at=9.402n
let half = 0.5 * supply
let split = 0.9 * supply
let gap = abs(v(x0.xcore.q) - v(x0.xcore.qb))
meas tran split_start when v(x0.sen)=half rise=1 td=6.5n
meas tran split_end when gap=split rise=1 td=6.5n
.endc
"""


#--- runs --------------------------------------------------------------------

def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    # A failed measure or a stalled step leaves a log line, not an exit code.
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)\berror\b|fatal|timestep too small|singular matrix|failed", line)]
    if done.returncode or bad:
        raise BenchError(f"{name}: {(bad or ['ngspice exit ' + str(done.returncode)])[0].strip()}")
    return log


def measures(log, names, source):
    """The named measures of a log; every one must be there and finite."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)", log)
        if len(hits) != 1:
            raise BenchError(f"{source}: measure {name} found {len(hits)} times")
        try:
            value = float(hits[0])
        except ValueError:
            raise BenchError(f"{source}: measure {name} is not a number: {hits[0]}") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}: measure {name} is {hits[0]}")
        found[name] = value
    return found


BLOCK_MEASURES = ("id_full_a", "vbl_full_v", "id_band_a", "vbl_band_v", "vq_before", "vq_after",
                  "vbl_before", "vbl_after", "split_start", "split_end")


def block_figures(values, data, vdd):
    """Model parameters from one data value's block runs."""
    away = 1 - 2 * data
    swing_q = (values["vq_after"] - values["vq_before"]) * away
    swing_bl = (values["vbl_after"] - values["vbl_before"]) * away
    if swing_q <= 0 or swing_bl <= 0:
        raise BenchError(f"data {data}: the charge kick moved Q or BL the wrong way")
    return {
        "c_q":    KICK / swing_q,
        "c_bl":   KICK / swing_bl,
        "v_bl":   values["vbl_full_v"],
        "i_d":    abs(values["id_full_a"]),
        "i_band": abs(values["id_band_a"]),
        "t_split": values["split_end"] - values["split_start"],
        "vdd":    vdd,
    }


def predicted(figures, data, charge):
    return cresa.recovery_time(figures["c_q"], figures["c_bl"], figures["v_bl"], figures["i_d"],
                               figures["i_band"], figures["vdd"], stored_high=bool(data), charge=charge)


def summary(model, tran):
    """Worst of the data values: recovery times in ns, disagreement in %."""
    if set(model) != set(tran) or not model:
        raise BenchError("model and transistor runs cover different data values")
    for value in (*model.values(), *tran.values()):
        if not (math.isfinite(value) and value >= 0):
            raise BenchError(f"recovery time {value!r} is not a number at or above zero")
    # Both zero agree; a model time where the transistors stay in the band is all error.
    errors = [abs(model[data] - tran[data]) / tran[data] * 100 if tran[data] > 0
              else (0.0 if model[data] == 0 else 100.0) for data in model]
    return {
        "model_recovery_ns": 1e9 * max(model.values()),
        "tran_recovery_ns":  1e9 * max(tran.values()),
        "recovery_err_pct":  max(errors),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    spice.spiceinit(folder)

    #--- block runs per data value, then the model and the strike at each charge
    fitted = {}
    for data in (0, 1):
        name = f"blocks_d{data}"
        log = run(folder, name, deck(f"model block runs, data {data}", data, blocks_body(data)))
        fitted[data] = block_figures(measures(log, BLOCK_MEASURES, name), data, vdd)

    lines = {}
    for charge in CHARGES:
        suffix = "" if charge == CHARGES[0] else f"{charge * 1e15:.0f}"
        model, tran = {}, {}
        for data in (0, 1):
            model[data] = predicted(fitted[data], data, charge)
            name = f"strike{suffix}_d{data}"
            log = run(folder, name, deck(f"model Q strike, {charge * 1e15:.0f} fC, data {data}", data,
                                         strike_body(data, charge)))
            found = measures(log, ("tran_recovery_s", "q_swing_v"), name)
            # A strike that keeps Q inside the band recovers at once; one that
            # never moved Q at all missed its node.
            if found["q_swing_v"] < 0.01:
                raise BenchError(f"{name}: the strike did not move Q")
            tran[data] = found["tran_recovery_s"] + 0.0
        for key, value in summary(model, tran).items():
            lines[key.replace("_ns", f"{suffix}_ns").replace("_pct", f"{suffix}_pct")] = value
        for data in (0, 1):
            lines[f"model_recovery{suffix}{'_' if suffix else ''}{data}_ns"] = 1e9 * model[data]
            lines[f"tran_recovery{suffix}{'_' if suffix else ''}{data}_ns"] = 1e9 * tran[data]

    #--- figures
    for data in (0, 1):
        lines[f"c_q{data}_ff"]    = 1e15 * fitted[data]["c_q"]
        lines[f"i_d{data}_ua"]    = 1e6 * fitted[data]["i_d"]
        lines[f"i_band{data}_ua"] = 1e6 * fitted[data]["i_band"]
        lines[f"t_split{data}_ns"] = 1e9 * fitted[data]["t_split"]
    lines["c_bl_ff"] = 1e15 * fitted[0]["c_bl"]
    lines["v_bl_v"]  = fitted[0]["v_bl"]
    for key, value in lines.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, cresa.ModelError, KeyError, OSError, ValueError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        sys.exit(1)
