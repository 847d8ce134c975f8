# ============================================================================
# test_mod2.py  modulator top cell
# ============================================================================
import json

import pytest

from tumsize.size import mod2

from conftest import BUILD


@pytest.fixture
def cells(sized_build):
    sizing = json.loads((sized_build / "sizing.json").read_text())
    return {name: record for kind in ("ota", "comparator", "bias", "switches", "capacitors",
                                      "clockgen")
            for name, record in sizing.get(kind, {}).items()}


def test_every_port_is_on_its_net(cells):
    record = mod2.size_mod2(cells)
    nets = {net for instance in record["instances"] for net in instance["nets"]}
    assert set(mod2.PORTS) <= nets and set(mod2.PROBED) <= nets
    by_name = {instance["name"]: instance for instance in record["instances"]}
    ota1 = dict(zip(by_name["x1"]["ports"], by_name["x1"]["nets"]))
    assert (ota1["INN"], ota1["OUTP"]) == ("g1p", "o1p")
    comparator = dict(zip(by_name["xq"]["ports"], by_name["xq"]["nets"]))
    assert (comparator["INP"], comparator["INN"], comparator["CLK"]) == ("o2p", "o2n", "strobe")


def test_a_missing_cell_is_refused(cells):
    del cells["clockgen"]
    with pytest.raises(mod2.SizingError, match="clockgen"):
        mod2.size_mod2(cells)


def test_a_port_left_open_is_refused(cells):
    cells["bias"] = {**cells["bias"], "ports": cells["bias"]["ports"] + ["EXTRA"]}
    with pytest.raises(mod2.SizingError, match="EXTRA"):
        mod2.size_mod2(cells)


def test_netlist_instances_follow_the_record(cells):
    record = mod2.size_mod2(cells)
    text = (BUILD / "spice" / "mod2.spice").read_text()
    lines = [line.split() for line in text.splitlines() if line[:1].lower() == "x"]
    assert len(lines) == len(record["instances"])
    for words, instance in zip(lines, record["instances"]):
        assert words[0] == instance["name"]
        assert words[1:-1] == instance["nets"] and words[-1] == instance["cell"]


# ----------------------------------------------------------------------------
# Device budget of the plan (section 5.6)
# ----------------------------------------------------------------------------
def test_the_built_schematic_holds_the_device_budget(cells):
    record = mod2.size_mod2(cells)
    count = mod2.device_count(record, cells)
    assert count <= mod2.DEVICE_BUDGET and not mod2.check(record, cells)
    # each cell at or below its own entry of the plan
    assert len(cells["bias"]["devices"]) <= 36
    assert len(cells["clockgen"]["devices"]) <= 48
    assert len(cells["comparator"]["devices"]) <= 29
    # the OTAs' 48 MOS devices of the plan, and the four cap_cmim of their own
    # loads in the places that the plan left spare (design review J4)
    mos = [d for name in ("ota1", "ota2") for d in cells[name]["devices"]
           if d["model"] != "cap_cmim"]
    loads = [d for name in ("ota1", "ota2") for d in cells[name]["devices"]
             if d["model"] == "cap_cmim"]
    assert len(mos) <= 48 and len(loads) == 4
    assert len(cells["switches1"]["devices"]) + len(cells["switches2"]["devices"]) <= 35


def _padded(cells, count):
    """The cells with the bias grown until mod2 holds the given device count."""
    record = mod2.size_mod2(cells)
    extra = count - mod2.device_count(record, cells)
    bias = cells["bias"]
    grown = {**bias, "devices": bias["devices"] + [dict(bias["devices"][0])] * extra}
    return {**cells, "bias": grown}


def test_a_count_at_the_budget_passes_and_one_past_fails(cells):
    at = _padded(cells, mod2.DEVICE_BUDGET)
    assert mod2.check(mod2.size_mod2(at), at) == []
    past = _padded(cells, mod2.DEVICE_BUDGET + 1)
    problems = mod2.check(mod2.size_mod2(past), past)
    assert problems == [f"{mod2.DEVICE_BUDGET + 1} devices, above the budget of "
                        f"{mod2.DEVICE_BUDGET}"]


def test_array_units_are_not_counted(cells):
    record = mod2.size_mod2(cells)
    units = sum(1 for instance in record["instances"]
                for device in cells[instance["cell"]]["devices"]
                if device.get("group") == "array")
    total = sum(len(cells[instance["cell"]]["devices"]) for instance in record["instances"])
    assert units > 0 and mod2.device_count(record, cells) == total - units
