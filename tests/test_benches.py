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

@pytest.mark.parametrize("script", ["gen_column.py"])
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


def test_read_bench_counts_both_wrong_reads(tmp_path):
    deck = swapped_read_deck(tmp_path)
    body = spice.inline(deck)
    figures = spice.figures(spice.run(body, tmp_path, "read_swapped", {"corner": "tt"}))
    assert figures["errors"] == 2
    # Neither DOUT reaches its expected rail, so both report the whole window.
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
