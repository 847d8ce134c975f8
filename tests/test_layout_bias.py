# ============================================================================
# test_layout_bias.py  placement plan of the bias cell
# ============================================================================
import json

import pytest

from tumsize.layout import plan as planmod

DROP = object()


@pytest.fixture
def record(sized_build):
    sizing = json.loads((sized_build / "sizing.json").read_text())
    if "bias" not in sizing.get("bias", {}):
        pytest.fail("build/mod2/sizing.json has no bias, run make size")
    return sizing["bias"]["bias"]


def resistors(record):
    """The rppd strips that the plan draws, each string expanded, in record order."""
    return planmod.split_devices(record["devices"])[1]


def test_one_strip_per_resistor_in_record_order(record):
    plan = planmod.build("bias", record)
    array = next(row for row in plan.rows if row["group"] == "res")
    strips = resistors(record)
    assert array["devices"] == [d["name"] for d in strips]
    origins = [x for kind, _, x, _ in plan.pcells if kind == "rppd"]
    assert len(origins) == len(strips)
    assert origins == sorted(origins)
    # each string of the record is drawn as its own count of strips
    strings = [d for d in record["devices"] if d["model"] == "rppd"]
    assert len(strips) == sum(d.get("strips", 1) for d in strings)


def test_series_links_meet_at_one_end(record):
    strips = resistors(record)
    ends = planmod.strip_ends(strips)
    for index in range(1, len(strips)):
        shared = set(ends[index]) & set(ends[index - 1]) - {"VSS"}
        for net in shared:
            assert ends[index].index(net) == ends[index - 1].index(net), strips[index]["name"]


def test_capacitors_and_ports(record):
    plan = planmod.build("bias", record)
    caps = [d for d in record["devices"] if d["model"] == "cap_cmim"]
    assert sum(1 for kind, *_ in plan.pcells if kind == "cmim") == len(caps)
    labels = {text for layer, text, _, _ in plan.labels if layer == "Metal4.text"}
    assert labels == set(record["ports"])


def test_capacitors_too_tall_for_the_rows_go_beside_the_bus(record):
    grown = json.loads(json.dumps(record))
    caps = [d for d in grown["devices"] if d["model"] == "cap_cmim"]
    tallest = max(caps, key=lambda d: d["l"])
    grown["devices"] += [dict(tallest, name=f"CX{i}") for i in range(3)]
    plan = planmod.build("bias", grown)
    side = f"{tallest['l']:.3f}u"
    plates = [x for kind, params, x, _ in plan.pcells if kind == "cmim" and params["l"] == side]
    tall = sum(1 for d in caps if d["l"] == tallest["l"]) + 3
    assert len(plates) == tall
    assert min(plates) > max(plan.columns.values())


@pytest.mark.parametrize("key, value, message", [
    ("model", "rhigh", "no layout for device model"),
    ("model", "RPPD", "no layout for device model"),
    ("minus", DROP, "lacks minus"),
    ("l", "92.2", "is not a size"),
    ("w", -0.5, "is not a size"),
    ("b", 2, "bent"),
    ("strip_l", "92.2", "is not a size"),
    ("strips", 0, "is not a strip count"),
])
def test_garbled_resistor_is_refused(record, key, value, message):
    broken = json.loads(json.dumps(record))
    target = next(d for d in broken["devices"] if d["model"] == "rppd" and d.get("strips", 1) > 1)
    if value is DROP:
        del target[key]
    else:
        target[key] = value
    with pytest.raises(planmod.PlanError, match=message):
        planmod.build("bias", broken)


def test_odd_finger_width_is_refused(record):
    broken = json.loads(json.dumps(record))
    target = next(d for d in broken["devices"] if d["model"] == "sg13_hv_nmos")
    target["wf"] = 0.305
    with pytest.raises(planmod.PlanError, match="10 nm grid"):
        planmod.build("bias", broken)


def test_entry_that_is_no_record_is_refused(record):
    broken = json.loads(json.dumps(record))
    broken["devices"].append("XR1 a b rppd")
    with pytest.raises(planmod.PlanError, match="not a record"):
        planmod.build("bias", broken)
