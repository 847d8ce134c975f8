# ============================================================================
# test_ota_hold.py  ota2 common mode while its integrator holds
# ============================================================================
import pytest

from tumsize import deck

from conftest import BUILD, CASES

CELLS = ("bias", "ota2", "comparator")


def run(tmp_path, cells):
    return deck.run_bench(CASES / "ota_hold.sp", cells, deck.read_corners()["tt"],
                          tmp_path / "run")


def test_the_common_mode_dies_out_with_the_comparator_on_the_outputs(sized_build, tmp_path):
    # The forced runs of tumsize percycle rely on it (doc/mod2.rst, section 6.1).
    figures = run(tmp_path, [BUILD / "spice" / f"{name}.spice" for name in CELLS])
    assert len(figures["cm_ring_ratio"]) == 1 and len(figures["cm_ring_ratio_bare"]) == 1
    assert figures["cm_early_mv"][0] > 10
    assert figures["cm_ring_ratio"][0] < 0.01


def test_a_missing_netlist_fails(sized_build, tmp_path):
    cells = [BUILD / "spice" / "bias.spice", tmp_path / "ota2.spice",
             BUILD / "spice" / "comparator.spice"]
    with pytest.raises(deck.DeckError, match="no netlist"):
        run(tmp_path, cells)
