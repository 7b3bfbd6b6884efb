#----------------------------------------------------------------------------
# test_mtj.py  short ngspice tests of the mtj_sot model
#----------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
from spice import figures as parse_figures  # noqa: E402

SOURCE = ROOT / "models" / "mtj_sot.va"
CARD = ROOT / "models" / "mtj_sot.mod"

R_P = 3.47e3
TMR = 1.5
R_AP = R_P * (1 + TMR)
R_MID = R_P * (1 + TMR / 2)
I_TH = 100e-6
Q_FLIP = 200e-15

READ = "let rbar = -v(t)/i(vread)"


#--- fixtures -----------------------------------------------------------------
@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    if shutil.which("ngspice") is None or shutil.which("openvaf") is None:
        pytest.fail("ngspice and openvaf are needed")
    target = ROOT / "build" / "mtj_sot.osdi"
    if target.exists() and target.stat().st_mtime >= SOURCE.stat().st_mtime:
        return target
    target = tmp_path_factory.mktemp("osdi") / "mtj_sot.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(target)],
                   check=True, capture_output=True)
    return target


@pytest.fixture
def spice(osdi, tmp_path):
    def run(body, measures, stop, step="5p"):
        (tmp_path / ".spiceinit").write_text(
            f"set num_threads=1\nosdi {osdi}\n")
        deck = "\n".join([
            "* mtj_sot test",
            f".include {CARD}",
            body,
            ".option method=gear reltol=1e-4",
            f".tran {step} {stop}",
            ".control",
            "run",
            *measures,
            ".endc",
            ".end",
            ""])
        (tmp_path / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        return parse_figures(result.stdout)
    return run


def pulse(current, start, width, edge=10e-12):
    """PWL text of a strip current pulse from S1 to S2."""
    return (f"{start:g} 0 {start + edge:g} {current:g} "
            f"{start + edge + width:g} {current:g} "
            f"{start + 2 * edge + width:g} 0")


def cell(pol, state, strip_pwl, extra=""):
    """One MTJ with a 10 mV read on the pillar and a strip current source."""
    return "\n".join([
        "vread t 0 10m",
        f"istrip 0 s1 pwl(0 0 {strip_pwl})",
        f"NMTJ0 t s1 0 mtj_sot pol={pol} state={state} {extra}"])


#--- resistance -----------------------------------------------------------------
@pytest.mark.parametrize("state, expected", [(0, R_P), (1, R_AP)])
def test_read_resistance(spice, state, expected):
    figures = spice(cell(1, state, "1n 0"),
                    [READ, "meas tran rread find rbar at=1n"], "2n")
    assert figures["rread"] == pytest.approx(expected, rel=0.01)


def test_tmr_and_spread(spice):
    body = "\n".join([
        "vread t 0 10m",
        "NMTJ0 t s1 0 mtj_sot pol=1 state=1 tmr=0.3",
        "vread2 t2 0 10m",
        "NMTJ1 t2 s12 0 mtj_sot pol=1 state=1 tmr=1.5 dtmr=0.1",
        "vread3 t3 0 10m",
        "NMTJ2 t3 s13 0 mtj_sot pol=1 state=0 dtox=0.02",
        "vread4 t4 0 10m",
        "NMTJ3 t4 s14 0 mtj_sot pol=1 state=0 dtox=-0.02"])
    figures = spice(body, [
        READ,
        "meas tran rlow find rbar at=1n",
        "let rdtmr = -v(t2)/i(vread2)",
        "meas tran rtmr find rdtmr at=1n",
        "let rthick = -v(t3)/i(vread3)",
        "meas tran rthick find rthick at=1n",
        "let rthin = -v(t4)/i(vread4)",
        "meas tran rthin find rthin at=1n"], "2n")
    assert figures["rlow"] == pytest.approx(R_P * 1.3, rel=0.01)
    assert figures["rtmr"] == pytest.approx(R_P * (1 + 1.5 * 1.1), rel=0.01)
    # 0.85 nm and 0.4 eV put exp(2 tox sqrt(2 m e phi) / hbar) at
    # exp(5.51); 2 % of thickness scales R_P by 1.02 exp(0.110).
    assert figures["rthick"] == pytest.approx(R_P * 1.1393, rel=0.01)
    assert figures["rthin"] == pytest.approx(R_P * 0.8779, rel=0.01)


#--- switching charge -------------------------------------------------------------
def test_flip_after_200fc(spice):
    current = 300e-6
    figures = spice(cell(1, 0, pulse(current, 1e-9, 1.5e-9)), [
        READ,
        f"meas tran tcross when rbar={R_MID} rise=1",
        "meas tran rafter find rbar at=4n"], "5n")
    over_start = 1e-9 + 10e-12 * I_TH / current
    expected = over_start + Q_FLIP / (current - I_TH)
    assert figures["tcross"] == pytest.approx(expected, abs=20e-12)
    assert figures["rafter"] == pytest.approx(R_AP, rel=0.01)


def test_no_flip_after_100fc(spice):
    figures = spice(cell(1, 0, pulse(300e-6, 1e-9, 0.5e-9)), [
        READ,
        "meas tran rafter find rbar at=4n",
        "meas tran xafter find v(nmtj0#x) at=4n"], "5n")
    assert figures["rafter"] == pytest.approx(R_P, rel=0.01)
    assert figures["xafter"] == pytest.approx(-0.5, abs=0.02)


def test_below_threshold(spice):
    figures = spice(cell(1, 0, pulse(90e-6, 1e-9, 10e-9)), [
        READ,
        "meas tran rafter find rbar at=14n",
        "meas tran xafter find v(nmtj0#x) at=14n"], "15n", step="20p")
    assert figures["rafter"] == pytest.approx(R_P, rel=1e-3)
    assert figures["xafter"] == pytest.approx(-1.0, abs=1e-3)


def test_pillar_current_does_not_write(spice):
    body = "\n".join([
        "iread 0 t pwl(0 0 1n 0 1.01n 200u 11n 200u 11.01n 0)",
        "NMTJ0 t s1 0 mtj_sot pol=1 state=0",
        "iread1 0 t1 pwl(0 0 1n 0 1.01n -200u 11n -200u 11.01n 0)",
        "NMTJ1 t1 s11 0 mtj_sot pol=-1 state=1"])
    figures = spice(body, [
        "let rone = v(t)/200u",
        "let rother = v(t1)/-200u",
        "meas tran rstart find rone at=2n",
        "meas tran rend find rone at=10.9n",
        "meas tran rother find rother at=10.9n",
        "meas tran stripmax max v(s1)",
        "meas tran xafter find v(nmtj0#x) at=14n",
        "meas tran xother find v(nmtj1#x) at=14n"], "15n", step="20p")
    assert figures["rstart"] == pytest.approx(R_P, rel=0.01)
    assert figures["rend"] == pytest.approx(R_P, rel=0.01)
    assert figures["rother"] == pytest.approx(R_AP, rel=0.01)
    assert abs(figures["stripmax"]) < 1e-6
    assert figures["xafter"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["xother"] == pytest.approx(1.0, abs=1e-3)


#--- polarity ---------------------------------------------------------------------
@pytest.mark.parametrize("pol, sign, start, end", [
    (1, 1, 0, R_AP), (1, -1, 1, R_P), (-1, 1, 1, R_P), (-1, -1, 0, R_AP),
    (1, 1, 1, R_AP), (1, -1, 0, R_P), (-1, 1, 0, R_P), (-1, -1, 1, R_AP)])
def test_polarity(spice, pol, sign, start, end):
    figures = spice(cell(pol, start, pulse(sign * 300e-6, 1e-9, 1.5e-9)),
                    [READ, "meas tran rafter find rbar at=4n"], "5n")
    assert figures["rafter"] == pytest.approx(end, rel=0.01)


#--- bounds and accumulation ------------------------------------------------------
@pytest.mark.parametrize("sign", [1, -1])
def test_state_bounded(spice, sign):
    start = 0 if sign > 0 else 1
    figures = spice(cell(1, start, pulse(sign * 2e-3, 1e-9, 30e-9)), [
        "meas tran xmax max v(nmtj0#x)",
        "meas tran xmin min v(nmtj0#x)",
        "meas tran xend find v(nmtj0#x) at=30n"], "35n", step="20p")
    # The bound is smooth, so a stiff drive overshoots the rail by about
    # 0.2 % before it settles.
    assert figures["xmax"] <= 1.0 + 0.01
    assert figures["xmin"] >= -1.0 - 0.01
    assert figures["xend"] == pytest.approx(sign * 1.0, abs=0.01)


def test_pulses_add_up(spice):
    first = pulse(300e-6, 1e-9, 0.75e-9)
    second = pulse(300e-6, 5e-9, 0.75e-9)
    figures = spice(cell(1, 0, f"{first} {second}"), [
        READ,
        "meas tran rbetween find rbar at=4n",
        "meas tran xbetween find v(nmtj0#x) at=4n",
        "meas tran rafter find rbar at=8n"], "9n")
    assert figures["rbetween"] == pytest.approx(R_P, rel=0.01)
    assert figures["xbetween"] == pytest.approx(-0.25, abs=0.02)
    assert figures["rafter"] == pytest.approx(R_AP, rel=0.01)
