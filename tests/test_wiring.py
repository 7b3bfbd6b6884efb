#---------------------------------------------------------------------------
# test_wiring.py  wiring capacitance reader on small netlists
#---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402


def netlist(q_ff, qb_ff, s0_ff=2.0, s1_ff=2.0):
    return "\n".join([
        "* pcsa_core, extracted",
        ".subckt pcsa_core SEN LE BL BLB SL DOUT VDD VSS",
        "X0 q qb BL VSS sg13_lv_nmos w=2u l=0.25u",
        f"Cw0 q VSS {q_ff}f",
        f"Cw1 qb VSS {qb_ff * 1e-15:.6e}",
        "Cw2 q qb 0.5f",
        f"Cw3 s0 VDD {s0_ff}f",
        f"Cw4 s1 VSS {s1_ff}f",
        ".ends pcsa_core",
        ""])


#--- known answers ---------------------------------------------------------------

def test_sums_every_capacitor_on_a_net():
    values = wiring.figures(netlist(3.0, 1.5))
    # q: 3.0 to VSS plus 0.5 to qb; qb: 1.5 plus the same 0.5
    assert values["q_wiring_ff"] == pytest.approx(3.5)
    assert values["qb_wiring_ff"] == pytest.approx(2.0)
    assert values["q_qb_wiring_diff_ff"] == pytest.approx(1.5)


def test_difference_is_the_same_in_both_orders():
    one = wiring.figures(netlist(3.0, 1.5, s0_ff=4.0, s1_ff=1.0))
    other = wiring.figures(netlist(1.5, 3.0, s0_ff=1.0, s1_ff=4.0))
    assert one["q_qb_wiring_diff_ff"] == pytest.approx(other["q_qb_wiring_diff_ff"]) == pytest.approx(1.5)
    assert one["s0_s1_wiring_diff_ff"] == pytest.approx(other["s0_s1_wiring_diff_ff"]) == pytest.approx(3.0)


def test_units():
    assert wiring.farads("2.5f") == pytest.approx(2.5e-15)
    assert wiring.farads("1.1e-18") == pytest.approx(1.1e-18)
    assert wiring.farads("0.002p") == pytest.approx(2e-15)


#--- bad inputs ---------------------------------------------------------------------

def test_missing_net_fails():
    text = netlist(1.0, 1.0).replace("Cw4 s1 VSS 2.0f", "")
    with pytest.raises(ValueError, match="s1"):
        wiring.figures(text)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        wiring.figures(netlist(1.0, 1.0).replace("Cw0 q VSS 1.0f", "Cw0 q VSS three"))


def test_netlist_without_capacitors_fails():
    with pytest.raises(ValueError):
        wiring.figures(".subckt pcsa_core q qb\nX0 q qb 0 0 sg13_lv_nmos\n.ends\n")


def test_missing_file_fails_the_command(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "wiring.py"), str(tmp_path / "none.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
