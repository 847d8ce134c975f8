# ============================================================================
# test_switches.py  switch sizing, on-resistance and its bench
# ============================================================================

import pytest

from tumsize import deck
from tumsize.size import switches
from tumsize.spec import SwitchTarget

from conftest import BUILD, ROOT


def by_switch(record):
    return {item["switch"]: item for item in record["switches"]}


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
def test_every_switch_meets_its_time_constant(corner_tables, design):
    for cell in switches.PORTS:
        record = switches.size_switches(cell, design.capacitors, design.switches,
                                        corner_tables, design.vdd)
        assert switches.check(record) == []
        for item in record["switches"]:
            assert item["tau_ns"] <= design.switches.tau_max_ns
            assert len(item["ohm"]) == 9


def test_no_switch_is_wider_than_it_must_be(corner_tables, design):
    record = switches.size_switches("switches1", design.capacitors, design.switches,
                                    corner_tables, design.vdd)
    sizes = switches.sizes(corner_tables)
    for item in record["switches"]:
        chosen = sizes.index((item["finger_um"], item["fingers"]))
        for narrower in sizes[:chosen]:
            switch = next(s for s in switches.switch_list("switches1", design.capacitors)
                          if s["name"] == item["switch"])
            worst = max(switches.resistance(switch, narrower, corner_tables, corner, temp,
                                            design.vdd)
                        for corner in switches.TABLE_CORNERS for temp in (-20.0, 27.0, 85.0))
            assert worst * item["cap_ff"] * 1e-6 > design.switches.tau_max_ns


def test_a_target_just_past_the_smallest_switch_widens_it(corner_tables, design):
    record = switches.size_switches("switches1", design.capacitors, design.switches,
                                    corner_tables, design.vdd)
    reset = by_switch(record)["RGP"]
    tighter = SwitchTarget(tau_max_ns=reset["tau_ns"] * 0.999)
    inside = SwitchTarget(tau_max_ns=reset["tau_ns"] * 1.001)
    wider = by_switch(switches.size_switches("switches1", design.capacitors, tighter,
                                             corner_tables, design.vdd))["RGP"]
    same = by_switch(switches.size_switches("switches1", design.capacitors, inside,
                                            corner_tables, design.vdd))["RGP"]
    assert wider["finger_um"] * wider["fingers"] > reset["finger_um"] * reset["fingers"]
    assert (same["finger_um"], same["fingers"]) == (reset["finger_um"], reset["fingers"])


def test_check_names_a_switch_past_its_target(corner_tables, design):
    record = switches.size_switches("switches2", design.capacitors, design.switches,
                                    corner_tables, design.vdd)
    worst = max(item["tau_ns"] for item in record["switches"])
    assert switches.check({**record, "tau_max_ns": worst * 1.001}) == []
    found = switches.check({**record, "tau_max_ns": worst * 0.999})
    assert len(found) >= 1 and "exceeds" in found[0]


def test_an_unreachable_target_is_refused(corner_tables, design):
    top = next(s for s in switches.switch_list("switches1", design.capacitors)
               if s["name"] == "TVP")
    with pytest.raises(switches.SizingError, match="no size"):
        switches.size_switch(top, corner_tables, 0.01, design.vdd)


def test_an_unknown_cell_is_refused(corner_tables, design):
    with pytest.raises(switches.SizingError, match="no switch cell"):
        switches.size_switches("switches3", design.capacitors, design.switches,
                               corner_tables, design.vdd)


def test_dac_switches_take_opposite_bits_on_the_two_sides(design):
    items = {s["name"]: s for s in switches.switch_list("switches1", design.capacitors)}
    assert (items["DHP"]["gate"], items["DLP"]["gate"]) == ("DHB", "DL")
    assert (items["DHN"]["gate"], items["DLN"]["gate"]) == ("DLB", "DH")
    assert items["DHP"]["kind"] == "p" and items["DLP"]["kind"] == "n"


# ----------------------------------------------------------------------------
# Bench against the tables
# ----------------------------------------------------------------------------
def test_bench_resistance_agrees_with_the_tables(corner_tables, design, tmp_path, pdk):
    """The VCM switch and the DAC switch to VDD at tt, 27 C: one NMOS and one PMOS."""
    cells = [BUILD / "spice" / f"{name}.spice" for name in switches.PORTS]
    figures = deck.run_bench(ROOT / "benches" / "switches.sp", cells,
                             deck.read_corners()["tt"], tmp_path / "run")
    items = {s["name"]: s for s in switches.switch_list("switches1", design.capacitors)}
    for figure, name in (("vcm_switch_kohm", "TVP"), ("dac_high_kohm", "DHP")):
        table = switches.resistance(items[name], (0.3, 1), corner_tables, "mos_tt", 27.0,
                                    design.vdd) / 1e3
        assert figures[figure][0] == pytest.approx(table, rel=0.15), figure
    assert len(figures["switch_tau_ns"]) == 31
