#---------------------------------------------------------------------------
# test_benches.py  bench measures against known answers
#---------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import spice  # noqa: E402



#--- generated files are current -------------------------------------------------

@pytest.mark.parametrize("script", ["gen_column.py", "gen_write_strike.py"])
def test_generated_netlists_are_current(script):
    done = subprocess.run([sys.executable, str(ROOT / "design" / script), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout


#--- read bench with swapped presets ------------------------------------------------

def swapped_read_deck(folder):
    """The read bench with each column's stored bits swapped, expectations kept."""
    text = (ROOT / "benches" / "read.sp").read_text()
    first, second = "d14={1-row15} d15={row15}", "d14={row15} d15={1-row15}"
    text = text.replace(first, "SWAPPED").replace(second, first).replace("SWAPPED", second)
    assert text.count("cresa_column d14=") == 2
    text = text.replace("../netlist/column.sp", str(ROOT / "netlist" / "column.sp"))
    deck = Path(folder) / "read_swapped.sp"
    deck.write_text(text)
    return deck


def test_read_bench_counts_every_wrong_read(tmp_path):
    deck = swapped_read_deck(tmp_path)
    body = spice.inline(deck)
    figures = spice.figures(spice.run(body, tmp_path, "read_swapped", {"corner": "tt"}))
    assert figures["errors"] == 4
    # No DOUT reaches its expected rail, so each read reports its whole window.
    assert figures["t_first_ns"] > 3.0
    assert figures["t_second_ns"] > 3.0
    assert figures["t_valid_ns"] > 3.0


#--- runner ----------------------------------------------------------------------

def test_figures_parse_meas_and_print_lines():
    log = "tpd                 =  4.8e-11 targ=  2.0e-10 trig=  1.5e-10\nerrors = 2\nnot a figure\n"
    assert spice.figures(log) == {"tpd": 4.8e-11, "errors": 2.0}


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError):
        spice.corner("nokit_corner")


def test_corner_aliases():
    assert spice.corner("ss")["name"] == "ss_1p08V_m40C"
    assert spice.corner("ff")["vdd"] == 1.32


#--- decoder address walk ------------------------------------------------------------

def test_decoder_walks_all_addresses(tmp_path):
    deck = ROOT / "tests" / "cases" / "decoder_walk.sp"
    body = spice.inline(deck)
    figures = spice.figures(spice.run(body, tmp_path, "decoder_walk", {"corner": "tt"}))
    assert figures["errors"] == 0
    assert figures["unselected_max_pct"] < 10
    assert figures["selected_min_pct"] > 90


#--- energy bench measures on a stand-in column --------------------------------------

def energy_deck(folder, address_falls_first=False):
    """The energy bench with its column swapped for tests/cases/energy_standin.sp."""
    text = (ROOT / "benches" / "energy.sp").read_text()
    assert text.count(".include ../netlist/column.sp") == 1
    text = text.replace(".include ../netlist/column.sp", f".include {ROOT / 'tests' / 'cases' / 'energy_standin.sp'}")
    text = re.sub(r"(?m)^xload .*$", "", text)
    if address_falls_first:
        rising = "pwl(0 0 {ta1} 0 {ta1+0.1n} {vdd} {ta2} {vdd} {ta2+0.1n} 0)"
        assert text.count(rising) == 1
        text = text.replace(rising, "pwl(0 {vdd} {ta1} {vdd} {ta1+0.1n} 0 {ta2} 0 {ta2+0.1n} {vdd})")
    deck = Path(folder) / "energy_standin.sp"
    deck.write_text(text)
    return deck


# At 1.2 V: 1 uA for 6 ns is 7.2 fJ, and a 10 fF pin charged once is 14.4 fJ.
# In the read of row 15 the four address pins, SEN and LE rise; in the read
# of row 0 only SEN and LE do. The kit buffers' SEN and LE edges couple
# about 4 fJ more into each window, so the four address pins are checked as
# the difference between the windows.
def test_energy_counts_rising_pins_and_the_supply(tmp_path):
    body = spice.inline(energy_deck(tmp_path))
    figures = spice.figures(spice.run(body, tmp_path, "energy_standin", {"corner": "tt"}, mtj=False))
    assert figures["column_fj0"] == pytest.approx(7.2, rel=0.02)
    assert figures["pin_fj0"] - figures["pin_fj1"] == pytest.approx(4 * 14.4, rel=0.05)
    assert figures["pin_fj1"] == pytest.approx(2 * 14.4, rel=0.2)
    assert figures["errors"] == 0
    assert figures["fj_per_bit"] == pytest.approx(figures["fj0"])


def test_energy_takes_the_larger_read_in_both_orders(tmp_path):
    body = spice.inline(energy_deck(tmp_path, address_falls_first=True))
    figures = spice.figures(spice.run(body, tmp_path, "energy_standin", {"corner": "tt"}, mtj=False))
    assert figures["pin_fj1"] - figures["pin_fj0"] == pytest.approx(4 * 14.4, rel=0.05)
    assert figures["pin_fj0"] == pytest.approx(2 * 14.4, rel=0.2)
    assert figures["fj_per_bit"] == pytest.approx(figures["fj1"])
    assert figures["fj_per_bit"] > figures["fj0"]


def test_energy_without_the_column_fails(tmp_path):
    text = energy_deck(tmp_path).read_text()
    text = re.sub(r"(?m)^\.include .*energy_standin\.sp$", "", text)
    deck = tmp_path / "energy_missing.sp"
    deck.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.run(spice.inline(deck), tmp_path, "energy_missing", {"corner": "tt"}, mtj=False)


def test_energy_blocks_runs_the_energy_benchs_pattern():
    """The split by block is only a split of the read energy if both benches
    drive the same pattern through the same pins and measure the same windows."""
    def stimulus(name):
        text = (ROOT / "benches" / name).read_text()
        return text[text.index("*--- inputs"):text.index("*--- column")]

    def windows(name):
        return set(re.findall(r"from=(\S+)\s+to=(\S+)", (ROOT / "benches" / name).read_text()))

    assert stimulus("energy.sp") == stimulus("energy_blocks.sp")
    assert windows("energy.sp") == windows("energy_blocks.sp") == {("5.9n", "11.9n"), ("11.9n", "17.9n")}
