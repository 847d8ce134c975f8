# ============================================================================
# test_comparator.py  comparator sizing, netlist and layout plan
# ============================================================================
import dataclasses
import json
import re

import pytest

from tumsize import netlist
from tumsize.layout import plan as planmod
from tumsize.size import comparator
from tumsize.spec import read_design

from conftest import CASES, ROOT


@pytest.fixture
def record(tables, design):
    return comparator.size_comparator(design.comparator, *tables, design.vdd)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
def test_pair_is_sized_for_the_offset_limit(design):
    count, avt = comparator.pair_fingers(design.comparator)
    target = design.comparator
    area = count * comparator.FINGER_PAIR * comparator.LENGTH
    assert count % 2 == 0
    assert target.sigmas * avt * (2 / area) ** 0.5 <= target.offset_mv
    if count > 2:
        fewer = (count - 2) * comparator.FINGER_PAIR * comparator.LENGTH
        assert target.sigmas * avt * (2 / fewer) ** 0.5 > target.offset_mv


def test_two_fingers_is_the_smallest_pair():
    """Two fingers are the least that ABBA can split, however loose the offset."""
    loose = dataclasses.replace(read_design(ROOT / "specs" / "motion_adc.toml").comparator,
                                offset_mv=1000.0)
    assert comparator.pair_fingers(loose)[0] == 2


def test_compensation_devices_mirror_the_input_devices(record):
    """Each input carries a device as wide as its input device, switched by the strobe."""
    by_name = {device["name"]: device for device in record["devices"]}
    for kick, device, net in (("MK1", "M1", "INP"), ("MK2", "M2", "INN")):
        assert by_name[kick]["g"] == by_name[device]["g"] == net
        assert by_name[kick]["d"] == by_name[kick]["s"] == "CLK"
        width = by_name[device]["wf"] * by_name[device]["ng"]
        assert by_name[kick]["wf"] * by_name[kick]["ng"] == pytest.approx(
            comparator.COMPENSATION * width)


def test_an_offset_limit_beyond_reach_is_refused():
    design = read_design(CASES / "spec_comparator_tight.toml")
    with pytest.raises(comparator.SizingError, match="pair fingers"):
        comparator.pair_fingers(design.comparator)


def test_a_design_without_comparator_is_refused(tables):
    with pytest.raises(comparator.SizingError, match="no \\[comparator\\]"):
        comparator.size_comparator(None, *tables, 3.3)


def test_balanced_point_carries_the_tail_current(record, tables):
    nmos, _ = tables
    tail = next(device for device in record["devices"] if device["name"] == "M0")
    point = record["balanced"]
    through_tail = nmos.point(tail["wf"], tail["l"], comparator.TEMP, 0.0, point["tail_v"],
                              3.3)["id"] * tail["w"] * 1e6
    assert through_tail == pytest.approx(2 * point["current_ua"], rel=0.01)
    assert 0 < point["tail_v"] < point["node_v"] < point["out_v"] < 3.3


def test_targets_just_inside_and_just_past(record, design):
    pred = record["predicted"]
    target = design.comparator
    inside = dataclasses.replace(target, decision_ns=pred["decision_ns"] * 1.001,
                                 offset_mv=pred["offset_sigma_mv"] * target.sigmas * 1.001)
    past = dataclasses.replace(target, decision_ns=pred["decision_ns"] * 0.999,
                               offset_mv=pred["offset_sigma_mv"] * target.sigmas * 0.999)
    assert comparator.check(record, inside) == []
    found = comparator.check(record, past)
    assert len(found) == 2 and "decision" in found[0] and "offset" in found[1]


def test_latch_outputs_drive_equal_loads(record):
    """Each StrongARM output drives the same gates, whatever the SR latch holds."""
    gates = {}
    for device in record["devices"]:
        gates.setdefault(device["g"], []).append((device["model"], device["w"], device["l"]))
    assert sorted(gates["on"]) == sorted(gates["op"])


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def test_nets_that_differ_only_in_case_are_refused(tmp_path, record):
    broken = json.loads(json.dumps(record))
    for device in broken["devices"]:
        if device["s"] == "nqb":
            device["s"] = "qb"
        if device["d"] == "nqb":
            device["d"] = "qb"
    lines = [f"X{d['name']} {d['d']} {d['g']} {d['s']} {d['b']} {d['model']} w=1u l=1u"
             for d in broken["devices"]]
    path = tmp_path / "comparator.spice"
    path.write_text(".subckt comparator " + " ".join(broken["ports"]) + "\n"
                    + "\n".join(lines) + "\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="only in case"):
        netlist.clean_netlist(path, broken)


@pytest.mark.slow
def test_built_netlist_follows_the_sizing(sized_build):
    record = json.loads((sized_build / "sizing.json").read_text())["comparator"]["comparator"]
    text = (sized_build / "spice" / "comparator.spice").read_text()
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert [line.split()[0][1:] for line in lines] == [d["name"] for d in record["devices"]]
    assert not re.search(r"\bm\s*=", text)


# ----------------------------------------------------------------------------
# Layout plan
# ----------------------------------------------------------------------------
def test_pair_is_abba_in_a_ring_without_a_well(record):
    plan = planmod.build("comparator", record)
    pair = next(row for row in plan.rows if row["group"] == "pair")
    assert pair["devices"] == ["MK1", "M1a", "M2a", "M2b", "M1b", "MK2"]
    wells = [r for r in plan.rects if r[0] == "NWell" and r[2] < pair["y"] < r[4]]
    assert wells == []
    ring = [r for r in plan.rects if r[0] == "pSD" and r[2] < pair["y"] < r[4]]
    assert len(ring) >= 2


def test_every_port_is_labelled(record):
    plan = planmod.build("comparator", record)
    labels = {text for layer, text, _, _ in plan.labels if layer == "Metal4.text"}
    assert labels == set(record["ports"])


def test_a_row_of_both_polarities_is_refused(record):
    broken = json.loads(json.dumps(record))
    for device in broken["devices"]:
        if device["name"] == "M5":
            device["group"] = "ntail"
    with pytest.raises(planmod.PlanError, match="mixes"):
        planmod.build("comparator", broken)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
@pytest.mark.slow
def test_kick_load_follows_the_ota2_sizing(sized_build):
    record = json.loads((sized_build / "sizing.json").read_text())["ota"]["ota2"]
    deck = (ROOT / "benches" / "kick.sp").read_text()
    values = dict(re.findall(r"\b(ci2|cp2)=([0-9.]+)f", deck))
    assert re.search(r"^x2 .* vbn vbp vcn vcp ota2$", deck, re.M)
    assert float(values["ci2"]) == record["load"]["ci_ff"]
    assert float(values["cp2"]) == record["load"]["parasitic_ff"]
