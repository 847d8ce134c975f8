# ============================================================================
# test_deck.py  bench decks at a corner
# ============================================================================
import pytest

from tumsize import deck
from tumsize.deck import DeckError

from conftest import CASES, ROOT

LIMITS = ROOT / "signoff" / "mod2.limits.toml"


def test_corners_of_the_specification():
    corners = deck.read_corners(LIMITS)
    assert set(corners) == {"tt", "ss_hot", "ss_cold", "ff_hot"}
    lines = deck.header(corners["ss_hot"])
    assert lines[1].endswith("cornerMOShv.lib mos_ss")
    assert lines[2].endswith("cornerRES.lib res_wcs")
    assert lines[3].endswith("cornerCAP.lib cap_wcs")
    assert ".temp 85" in lines and ".param vdd=3.3" in lines
    typical = deck.header(corners["tt"])
    assert typical[2].endswith("res_typ") and typical[3].endswith("cap_typ")


def test_unknown_process_and_missing_limits_fail(tmp_path):
    with pytest.raises(DeckError, match="process"):
        deck.header({"name": "x", "process": "nokit", "temp": 27, "vdd": 3.3})
    with pytest.raises(DeckError, match="no limits"):
        deck.read_corners(tmp_path / "absent.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(DeckError, match="no corner"):
        deck.read_corners(empty)


def test_bench_takes_the_given_cells(tmp_path):
    cells = tmp_path / "ota1.spice"
    cells.write_text(".subckt ota1 a\n.ends\n")
    text = deck.bench_deck(CASES / "ota1_loop.sp", [cells], deck.read_corners(LIMITS)["tt"])
    lines = text.splitlines()
    assert lines[0].startswith("ota1 loop")
    assert [line for line in lines if line.startswith(".include")] == [f".include {cells}"]


def test_bench_with_a_missing_netlist_or_no_title_fails(tmp_path):
    corner = deck.read_corners(LIMITS)["tt"]
    with pytest.raises(DeckError, match="no netlist"):
        deck.bench_deck(CASES / "ota1_loop.sp", [tmp_path / "absent.spice"], corner)
    untitled = tmp_path / "untitled.sp"
    untitled.write_text("\n.end\n")
    with pytest.raises(DeckError, match="title"):
        deck.bench_deck(untitled, [], corner)


def test_figures_keep_print_order():
    found = deck.figures("gain_db = 87.9\nnoise\ngain_db = 83.2\ngbw_mhz = 6.0e0\n")
    assert found == {"gain_db": [87.9, 83.2], "gbw_mhz": [6.0]}


def test_a_figure_that_is_no_number_fails():
    with pytest.raises(DeckError, match="gain_db"):
        deck.figures("gain_db = failed\n")
