# ============================================================================
# test_capacitors.py  unit capacitor arrays
# ============================================================================
import pytest

from tumsize.size import capacitors


def test_unit_is_fifty_femtofarads_by_hand():
    side = capacitors.unit_side(50)
    # 1.5 fF/um2 over the square and 0.04 fF/um along its edge
    assert 1.5 * side * side + 0.04 * 4 * side == pytest.approx(50, rel=1e-3)
    assert abs(side / 0.005 - round(side / 0.005)) < 1e-9


def test_arrays_hold_the_planned_units(design):
    caps = design.capacitors
    counts = {}
    for cell in capacitors.PORTS:
        record = capacitors.size_capacitors(cell, caps)
        for item in record["capacitors"]:
            counts[item["capacitor"]] = item["units"]
        assert len(record["devices"]) == sum(item["units"] for item in record["capacitors"])
    assert counts == {"CS1P": 2, "CS1N": 2, "CI1P": 16, "CI1N": 16, "CS2P": 4, "CS2N": 4,
                      "CD2P": 1, "CD2N": 1, "CI2P": 8, "CI2N": 8}


def test_top_plates_face_the_summing_nodes(design):
    record = capacitors.size_capacitors("capacitors1", design.capacitors)
    for device in record["devices"]:
        assert device["plus"][0] in "TG" and device["minus"][0] in "BO"


def test_an_unknown_cell_is_refused(design):
    with pytest.raises(capacitors.SizingError, match="no capacitor cell"):
        capacitors.size_capacitors("capacitors3", design.capacitors)
