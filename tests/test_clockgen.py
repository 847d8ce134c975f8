# ============================================================================
# test_clockgen.py  clock generator sizing, netlist and the hand calculation
# ============================================================================

import pytest

from tumsize import deck
from tumsize.size import clockgen

from conftest import BUILD, ROOT

CELLS = ("clockgen", "switches1", "switches2", "comparator")


@pytest.fixture(scope="module")
def record(corner_tables):
    from tumsize.spec import read_design

    design = read_design(ROOT / "specs/motion_adc.toml")
    return clockgen.size_clockgen(design.clockgen, design.comparator.decision_ns,
                                  corner_tables, design.vdd)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
def test_slow_stages_reach_their_targets_at_the_fastest_corner(record):
    targets = record["targets"]
    for key in ("lead1", "lead2"):
        assert min(record["stages"][key]["delay_ns"].values()) >= targets["lead_ns"]
    assert min(record["stages"]["gap2"]["delay_ns"].values()) >= targets["gap_ns"]
    assert record["predicted"]["strobe_least_ns"] >= targets["strobe_ns"]
    assert clockgen.check(record) == []


def test_strobe_target_just_inside_and_just_past(record):
    least = record["predicted"]["strobe_least_ns"]
    inside = {**record, "targets": {**record["targets"], "strobe_ns": least * 0.999}}
    past = {**record, "targets": {**record["targets"], "strobe_ns": least * 1.001}}
    assert clockgen.check(inside) == []
    assert "below" in clockgen.check(past)[0]


def test_a_longer_gap_takes_a_larger_capacitor(corner_tables, record):
    stage = record["stages"]["gap2"]
    gates, next_l = stage["gates"], stage["next_l"]
    least = min(stage["delay_ns"].values())
    same = clockgen.size_stage(corner_tables, "p", gates, next_l, least * 0.999, 3.3)
    larger = clockgen.size_stage(corner_tables, "p", gates, next_l, least * 1.001, 3.3)
    area = lambda s: s["cap_side"] ** 2
    assert area(same) == area(stage)
    assert area(larger) > area(stage)


def test_an_unreachable_gap_is_refused(corner_tables, record):
    stage = record["stages"]["gap2"]
    with pytest.raises(clockgen.SizingError, match="no cap_cmim"):
        clockgen.size_stage(corner_tables, "p", stage["gates"], stage["next_l"], 1e5, 3.3)


def test_two_gates_on_one_net_are_found(record):
    assert clockgen.driven_twice(record["devices"]) == []
    shorted = [dict(device) for device in record["devices"]]
    for device in shorted:
        if device["name"] in ("MF2P", "MF2N"):
            device["d"] = "f1b"
    assert clockgen.driven_twice(shorted) == ["f1b"]


def test_device_budget_and_delay_elements(record, corner_tables):
    """At most 48 devices; each slow edge a weak device of l/w at most 4 on a
    cap_cmim, no MOS capacitor, the two gap detectors of l/w at most 4, and
    minimum length everywhere else."""
    devices = record["devices"]
    assert len(devices) <= 48
    mos = [device for device in devices if device["model"] != "cap_cmim"]
    caps = [device for device in devices if device["model"] == "cap_cmim"]
    assert len(caps) == 4 and all(device["minus"] == "VSS" for device in caps)
    assert all(device["d"] != device["s"] for device in mos)
    weak = [device for device in mos if "slow" in device["role"]]
    assert len(weak) == 4
    detectors = [device for device in mos if device["role"] == "gap detector"]
    assert len(detectors) == 4
    assert all(device["l"] / device["w"] <= 4 for device in weak + detectors)
    shortest = {"n": float(corner_tables[("n", "mos_tt")].lengths[0]),
                "p": float(corner_tables[("p", "mos_tt")].lengths[0])}
    for device in mos:
        if device not in weak + detectors:
            kind = "n" if "nmos" in device["model"] else "p"
            assert device["l"] == shortest[kind], device["name"]


def test_fast_devices_end_their_edges_in_time(record, corner_tables):
    """Each slow stage's fast device ends its edge within FAST_NS at every corner,
    and one finger fewer would not."""
    short = (float(corner_tables[("n", "mos_tt")].lengths[0]),
             float(corner_tables[("p", "mos_tt")].lengths[0]))
    for key, stage in record["stages"].items():
        fingers = stage["fast_fingers"]
        assert max(stage["fast_ns"].values()) <= clockgen.FAST_NS, key
        if fingers > 1:
            fewer = [clockgen.fast_delay(corner_tables, stage, corner, temp, 3.3, fingers - 1,
                                         short) * 1e9
                     for corner, temp in clockgen.corners_of(corner_tables)]
            assert max(fewer) > clockgen.FAST_NS, key


def test_fast_edge_by_hand(record, corner_tables):
    """The fast edge of gap 1 at tt, 27 C against charge over current by hand: the
    node's capacitance over the fingers' mean current from the table, within 1 %."""
    stage = record["stages"]["gap1"]
    short = (float(corner_tables[("n", "mos_tt")].lengths[0]),
             float(corner_tables[("p", "mos_tt")].lengths[0]))
    level = clockgen.switching_level(corner_tables, "mos_tt", 27.0, *stage["next_l"], 3.3)
    pmos, nmos = corner_tables[("p", "mos_tt")], corner_tables[("n", "mos_tt")]
    steps = [level * index / 4 for index in range(5)]
    current = sum(pmos.point(clockgen.FINGER, short[1], 27.0, 0.0, max(3.3 - v, 0.05), 3.3)["id"]
                  for v in steps) / 5 * clockgen.FINGER * stage["fast_fingers"]
    gates = sum((nmos if kind == "n" else pmos).point(finger, length, 27.0, 0.0, 1.65,
                                                      v if kind == "n" else 3.3 - v)["cgg"]
                * finger for v in steps for kind, finger, length in stage["gates"]) / 5
    capacitance = gates + (clockgen.mim_ff(stage["cap_side"]) + clockgen.WIRE_FF) * 1e-15
    assert stage["fast_ns"]["tt 27"] == pytest.approx(capacitance * level / current * 1e9,
                                                      rel=0.01)


def test_fast_devices_past_their_most_are_refused(record, corner_tables):
    stage = record["stages"]["gap1"]
    short = (0.45, 0.4)
    with pytest.raises(clockgen.SizingError, match="fingers"):
        clockgen.fast_fingers(corner_tables, stage, 3.3, short, most_ns=0.01)


def test_reset_holds_phase_one_at_the_first_gate(record):
    gate = [device for device in record["devices"] if device["name"].startswith("MGC")]
    assert {device["g"] for device in gate} == {"CLK", "RST"}
    assert all(device.get("g") != "CLK" for device in record["devices"]
               if not device["name"].startswith("MGC"))


# ----------------------------------------------------------------------------
# Bench against the hand calculation
# ----------------------------------------------------------------------------
def test_gaps_agree_with_the_hand_calculation(record, tmp_path, pdk, study):
    """Gaps at tt, 27 C within 45 % of charge over weak current, which a factor of 2 misses."""
    cells = [BUILD / "spice" / f"{name}.spice" for name in CELLS]
    figures = deck.run_bench(ROOT / "benches" / "clockgen.sp", cells,
                             deck.read_corners()["tt"], tmp_path / "run")
    gap12, gap21 = figures["gap_ns"]
    predicted12 = record["stages"]["gap1"]["delay_ns"]["tt 27"]
    predicted21 = record["stages"]["gap2"]["delay_ns"]["tt 27"]
    study.append(f"clockgen gaps at tt: {gap12:.1f} and {gap21:.1f} ns, hand calculation "
                 f"{predicted12:.1f} and {predicted21:.1f} ns")
    assert gap12 == pytest.approx(predicted12, rel=0.45)
    assert gap21 == pytest.approx(predicted21, rel=0.45)
    assert figures["pd_toggles"] == [0.0] and figures["pd_wrong_state"] == [0.0]
