#---------------------------------------------------------------------------
# test_model.py  strike model and model bench against known answers
#---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402
import cresa  # noqa: E402
import bench  # noqa: E402
import report  # noqa: E402


#--- strike current ------------------------------------------------------------

def test_strike_delivers_its_charge():
    assert cresa.strike_charge(0, 20e-9) == pytest.approx(150e-15, rel=1e-6)
    assert cresa.peak_current() == pytest.approx(1.5e-3)


def test_strike_peaks_at_0p385_i0_after_82_ps():
    peak = max(cresa.strike_current(t * 1e-12) for t in range(1, 400))
    assert peak == pytest.approx(0.385 * 1.5e-3, rel=0.01)
    assert cresa.strike_current(82.4e-12) == pytest.approx(peak, rel=1e-3)


def test_time_above_follows_tau_a_log():
    current = 20e-6
    held = cresa.time_above(current)
    assert cresa.strike_current(held) == pytest.approx(current, rel=1e-6)
    assert held == pytest.approx(150e-12 * math.log(1.5e-3 / current), rel=0.01)


def test_time_above_is_zero_past_the_peak():
    assert cresa.time_above(0.6e-3) == 0.0


#--- recovery parts --------------------------------------------------------------

def test_step_without_strike_is_charge_over_current():
    # Long after the strike, a constant current moves C dV in C dV / I.
    step = cresa.step_time(30e-15, 1.0, 100e-6, start=10e-9)
    assert step == pytest.approx(300e-12, rel=0.01)


def test_step_with_falling_current_is_log_mean():
    step = cresa.step_time(30e-15, 1.0, 300e-6, start=10e-9, restore_end=100e-6)
    assert step == pytest.approx(30e-15 * 1.0 / (200e-6 / math.log(3)), rel=0.01)


def test_step_against_the_tail_is_longer():
    assert cresa.step_time(30e-15, 1.0, 300e-6, start=300e-12) > cresa.step_time(30e-15, 1.0, 300e-6, start=10e-9)


def test_joint_decay_is_tau_log():
    # tau = 100 fF x 0.6 V / 300 uA = 200 ps, ln(0.6 / 0.12)
    assert cresa.decay_time(100e-15, 0.6, 300e-6, 1.2) == pytest.approx(200e-12 * math.log(5), rel=1e-9)
    assert cresa.decay_time(100e-15, 0.1, 300e-6, 1.2) == 0.0


def test_rc_response_matches_its_ode():
    c_node, r_node, step = 40e-15, 2e3, 0.01e-12
    v, t = 0.0, 0.0
    while t < 400e-12:
        v += step * (cresa.strike_current(t + step / 2) - v / r_node) / c_node
        t += step
    assert cresa.rc_response(t, c_node, r_node) == pytest.approx(v, rel=0.005)


def test_rc_response_on_the_strike_pole():
    # C R equal to tau_a is nudged off the pole and stays finite.
    assert math.isfinite(cresa.rc_response(300e-12, 30e-15, 5e3))


def test_recovery_is_the_later_estimate():
    args = dict(c_q=33e-15, c_bl=38e-15, v_bl=0.43, i_d=300e-6, i_band=130e-6, vdd=1.08)
    drive = cresa.drive_limited(stored_high=False, **args)
    tail = cresa.tail_limited(args["c_q"] + args["c_bl"], args["i_band"], args["vdd"])
    assert cresa.recovery_time(stored_high=False, **args) == max(drive, tail)


@pytest.mark.parametrize("stored_high", [False, True])
def test_strike_below_the_restore_current_is_the_tail_alone(stored_high):
    # 150 fC peaks at 0.58 mA, so 0.8 mA of restore never lets go of the node.
    args = dict(c_q=33e-15, c_bl=38e-15, v_bl=0.43, i_d=800e-6, i_band=130e-6, vdd=1.08)
    c_node = args["c_q"] + (0 if stored_high else args["c_bl"])
    tail = cresa.tail_limited(c_node, args["i_band"], args["vdd"])
    assert cresa.strike_peak() == pytest.approx(0.385 * 1.5e-3, rel=0.01)
    assert cresa.recovery_time(stored_high=stored_high, **args) == tail


#--- ngspice known answer --------------------------------------------------------

CLAMPED_NODE = """
.model clamp d is=1e-15 n=0.1
vdd    vdd  0  1.08
cnode  n    0  30f
irest  vdd  n  200u
dtop   n    vdd  clamp
dbot   0    n    clamp
istrike n   0  exp(0 1.5m 0.2n 50p 0.2n 150p)
.control
tran 0.2p 2n 0 1p
let top_v = v(n)[0]
let bottom_v = vecmin(v(n))
let late = vecmax((v(n) lt (top_v - 0.108)) * time)
let recovery_s = late - 0.2n
print top_v bottom_v recovery_s
.endc
"""


def test_clamped_node_recovers_as_ngspice_says(tmp_path):
    # A 30 fF node held high by 200 uA and clamped by diodes at both rails.
    log = spice.run(CLAMPED_NODE, tmp_path, "clamped_node", {"corner": "tt"}, mtj=False)
    found = spice.figures(log)
    assert found["bottom_v"] < 0
    held = cresa.time_above(200e-6)
    swing = found["top_v"] - 0.108 - found["bottom_v"]
    model = held + cresa.step_time(30e-15, swing, 200e-6, held)
    assert model == pytest.approx(found["recovery_s"], rel=0.05)


#--- critical charge and read error --------------------------------------------

def test_critical_charge_sums_its_terms():
    assert cresa.critical_charge(30e-15, 1.2, 100e-6, 0.5e-9, 10e-15) == pytest.approx(96e-15)
    assert cresa.fit_restore_charge(96e-15, 30e-15, 1.2, 100e-6, 0.5e-9) == pytest.approx(10e-15)


def test_corner_charges_fit_q_r_over_every_corner():
    # Residuals 10 and 20 fC: the least-squares Q_R is their mean.
    blocks = {"tt": (30e-15, 1.2, 100e-6, 0.5e-9), "ss": (30e-15, 1.08, 50e-6, 1.0e-9)}
    measured = {"tt": 96e-15, "ss": 32.4e-15 + 50e-15 + 20e-15}
    q_restore, charges = cresa.corner_charges(blocks, measured)
    assert q_restore == pytest.approx(15e-15)
    assert charges["tt"] == pytest.approx(101e-15)
    assert charges["ss"] == pytest.approx(32.4e-15 + 50e-15 + 15e-15)


def test_corner_charges_need_each_measured_corner():
    with pytest.raises(cresa.ModelError):
        cresa.corner_charges({"ss": (30e-15, 1.08, 50e-6, 1.0e-9)}, {"tt": 96e-15})
    with pytest.raises(cresa.ModelError):
        cresa.corner_charges({"tt": (30e-15, 1.2, None, 0.5e-9)}, {"tt": 96e-15})


def test_error_probability_at_one_sigma():
    assert cresa.error_probability(3.47e3, 4.51e3, 1.04e3) == pytest.approx(0.158655, rel=1e-4)
    assert cresa.error_probability(3.47e3, 4.51e3, 0.0) == 0.0
    with pytest.raises(cresa.ModelError):
        cresa.error_probability(4.51e3, 3.47e3, 100.0)


def test_barrier_spread_moves_r_p_as_the_device_model():
    # The compact model gives R_P about 14 % up for dtox = +2 %.
    slope = cresa.barrier_slope()
    assert math.exp(slope * 0.02) - 1 == pytest.approx(0.14, abs=0.02)
    assert cresa.junction_sigma(antiparallel=True) > cresa.junction_sigma() * 2.5


def test_pair_error_grows_with_offset():
    assert cresa.pair_error(200.0) < cresa.pair_error(2000.0) < 0.5


def test_read_error_without_mean_is_the_plain_tail():
    assert cresa.read_error(3.47e3, 4.51e3, 0.0, 300.0) == pytest.approx(cresa.error_probability(3.47e3, 4.51e3, 300.0))
    assert cresa.pair_read_error(0.0, 300.0) == pytest.approx(cresa.pair_error(300.0))


def test_offset_mean_raises_the_read_error_either_way():
    plain = cresa.read_error(3.47e3, 4.51e3, 0.0, 300.0)
    assert cresa.read_error(3.47e3, 4.51e3, 200.0, 300.0) > plain
    assert cresa.read_error(3.47e3, 4.51e3, -200.0, 300.0) == pytest.approx(cresa.read_error(3.47e3, 4.51e3, 200.0, 300.0))
    # A mean past the gap reads one data value wrong every time.
    assert cresa.read_error(3.47e3, 4.51e3, 1100.0, 0.0) == 0.5


def test_offset_and_noise_add_in_quadrature():
    assert cresa.offset_sigma(3.0, 4.0) == pytest.approx(5.0)


def test_shot_noise_as_a_load_difference():
    # 2 x 2qIB for 100 uA over 1 GHz is 8 nA rms, or 8e-5 of the read current.
    assert cresa.shot_noise_ohm(100e-6, 1e9, 1e3) == pytest.approx(1e3 * math.sqrt(4 * 1.602176634e-19 * 1e9 / 100e-6))


def test_sample_statistics_and_too_few_samples():
    mean, sigma = cresa.sample_statistics([1.0, 2.0, 3.0])
    assert (mean, sigma) == (pytest.approx(2.0), pytest.approx(1.0))
    with pytest.raises(cresa.ModelError):
        cresa.sample_statistics([1.0])
    with pytest.raises(cresa.ModelError):
        cresa.sample_statistics([1.0, float("nan")])


#--- report --------------------------------------------------------------------------

def test_report_snode_fit_in_femtocoulomb():
    # Residuals 10 and 20 fC at the two corners.
    blocks = {"tt_1p20V_25C": {"c_n_ff": 30.0, "i_d_ua": 100.0, "t_f_ns": 0.5, "qc_fc": 96.0},
              "ss_1p08V_m40C": {"c_n_ff": 30.0, "i_d_ua": 50.0, "t_f_ns": 1.0, "qc_fc": 102.4}}
    q_restore, predicted = report.snode_fit(blocks)
    assert q_restore == pytest.approx(15.0)
    assert predicted["ss_1p08V_m40C"] == pytest.approx(97.4)


def test_report_snode_fit_fails_without_a_figure():
    with pytest.raises(report.ReportError):
        report.snode_fit({"tt_1p20V_25C": {"c_n_ff": 30.0, "i_d_ua": 100.0, "t_f_ns": 0.5}})


def test_report_missing_figure_fails():
    with pytest.raises(report.ReportError):
        report.figure({"tt_1p20V_25C": {}}, "tt_1p20V_25C", "offset_ohm")
    with pytest.raises(report.ReportError):
        report.figure({}, "tt_1p20V_25C", "offset_ohm")


def test_report_fails_on_a_config_that_signoff_cannot_read():
    done = subprocess.run([sys.executable, str(ROOT / "model" / "report.py"), "--config", "build/nokit.toml"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0


#--- missing and garbled inputs ----------------------------------------------------

@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "x"])
def test_model_rejects_bad_inputs(bad):
    with pytest.raises(cresa.ModelError):
        cresa.recovery_time(bad, 38e-15, 0.43, 300e-6, 130e-6, 1.08, stored_high=False)


def test_high_node_ignores_the_bit_line():
    # Q stored high is restored by P2 alone, so a negative BL level is no input.
    high = cresa.recovery_time(33e-15, 38e-15, -0.03, 800e-6, 220e-6, 1.2, stored_high=True)
    assert high > 0


#--- bench worst case and parsing ----------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_takes_the_worse_data_value(order):
    first, second = order
    model = {first: 0.40e-9, second: 0.30e-9}
    tran = {first: 0.50e-9, second: 0.20e-9}
    lines = bench.summary(model, tran)
    assert lines["model_recovery_ns"] == pytest.approx(0.40)
    assert lines["tran_recovery_ns"] == pytest.approx(0.50)
    assert lines["recovery_err_pct"] == pytest.approx(50.0)


def test_summary_when_the_strike_stays_in_the_band():
    assert bench.summary({0: 0.0, 1: 0.0}, {0: 0.0, 1: 0.0})["recovery_err_pct"] == 0.0
    assert bench.summary({0: 1e-10, 1: 0.0}, {0: 0.0, 1: 0.0})["recovery_err_pct"] == 100.0


def test_summary_rejects_a_missing_run():
    with pytest.raises(bench.BenchError):
        bench.summary({0: 1e-10, 1: 1e-10}, {0: 1e-10})
    with pytest.raises(bench.BenchError):
        bench.summary({0: 1e-10}, {0: float("nan")})


def test_measures_parse_meas_and_print_lines():
    log = "id_full_a           =  -5.016e-04 from=  2.8e-09 to=  2.95e-09\ntran_recovery_s = 3.875e-10\n"
    found = bench.measures(log, ("id_full_a", "tran_recovery_s"), "log")
    assert found == {"id_full_a": -5.016e-04, "tran_recovery_s": 3.875e-10}


@pytest.mark.parametrize("log", ["", "tran_recovery_s = nan\n", "tran_recovery_s = failed\n",
                                 "tran_recovery_s = 1e-10\ntran_recovery_s = 2e-10\n"])
def test_measures_reject_missing_garbled_or_repeated(log):
    with pytest.raises(bench.BenchError):
        bench.measures(log, ("tran_recovery_s",), "log")


def test_block_kick_in_the_wrong_direction_fails():
    values = dict(id_full_a=-5e-4, vbl_full_v=0.5, id_band_a=-1.8e-4, vbl_band_v=0.1, vq_before=0.0,
                  vq_after=-0.09, vbl_before=0.0, vbl_after=0.08, split_start=1e-9, split_end=1.8e-9)
    with pytest.raises(bench.BenchError):
        bench.block_figures(values, 0, 1.2)


def test_bench_exits_non_zero_outside_signoff(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "model_recovery_ns" not in done.stdout


def test_bench_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run(tmp_path, "broken", "* broken deck\nr1 a 0 nosuchmodel\n.tran 1p 1n\n.end\n")
