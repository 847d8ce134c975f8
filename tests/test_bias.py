# ============================================================================
# test_bias.py  bias cell sizing, power-down and fast start
# ============================================================================
import json
import re
from pathlib import Path

import pytest

from conftest import LUT, ROOT
from tumsize import lut, predict
from tumsize.size import bias
from tumsize.spec import SpecError, read_design


@pytest.fixture(scope="module")
def records():
    paths = [LUT / f"{device}.mos_tt.npz" for device in ("sg13_hv_nmos", "sg13_hv_pmos")]
    if not all(path.is_file() for path in paths):
        pytest.fail("tables missing, run make lut")
    nmos, pmos = (lut.Table(path) for path in paths)
    design = read_design(ROOT / "specs/motion_adc.toml")
    return {fast: bias.size_bias(design.bias, design.otas.values(), nmos, pmos, design.vdd,
                                 fast_start=fast)
            for fast in (True, False)}


def by_name(record):
    return {device["name"]: device for device in record["devices"]}


def resistor(record, name):
    found = [d for d in record["devices"] if d["name"] == name]
    assert len(found) == 1 and found[0]["model"] == "rppd", name
    return found[0]


# ----------------------------------------------------------------------------
# Resistor unit
# ----------------------------------------------------------------------------
def test_unit_strip_by_hand():
    # 260 ohm/sq over 92.2 um by 0.506 um, and 35 ohm um at each end of 0.5 um
    assert bias.unit_length(47.5e3) == 92.2
    assert bias.unit_resistance(92.2) == pytest.approx(260 * 92.2 / 0.506 + 140, rel=1e-9)


def test_string_of_strips_is_one_device_of_the_same_resistance():
    # 13 strips carry 26 contact ends and the single device 2: the body
    # grows by the 24 inner ends, 24 x 70 ohm over 260 ohm/sq at 0.506 um
    length = bias.string_length(13, 92.2)
    assert length == pytest.approx(13 * 92.2 + 24 * 70 * 0.506 / 260, abs=1e-3)
    assert bias.unit_resistance(length) == pytest.approx(13 * bias.unit_resistance(92.2),
                                                         rel=1e-5)


# ----------------------------------------------------------------------------
# Reference and dividers
# ----------------------------------------------------------------------------
def test_each_string_is_one_rppd_device(records):
    for name, plus, minus in (("RR", "rs", "VSS"), ("RV", "vt", "VCM"), ("RW", "VCM", "VSS"),
                              ("RF", "ft", "VCM"), ("RG", "VCM", "fb"), ("RD", "PD", "dl")):
        device = resistor(records[True], name)
        assert (device["plus"], device["minus"]) == (plus, minus)
        assert device["l"] == bias.string_length(device["strips"], device["strip_l"])


def test_vcm_divider_and_fast_divider(records, design):
    record = records[True]
    half = design.bias.vcm_mohm * 1e6 / design.bias.unit_ohm / 2
    assert resistor(record, "RV")["strips"] == half
    assert resistor(record, "RW")["strips"] == half
    fast = half / design.bias.fast_ratio
    assert resistor(record, "RF")["strips"] == fast
    assert resistor(record, "RG")["strips"] == fast
    assert record["predicted"]["divider_mohm"] == pytest.approx(design.bias.vcm_mohm, rel=0.01)


def test_reference_drop_and_device_budget(records):
    record = records[True]
    drop = record["predicted"]["reference_ua"] * 1e-6 * record["predicted"]["reference_kohm"] * 1e3
    assert drop >= bias.REF_DROP
    assert len(record["devices"]) <= 36


def test_every_current_setting_node_has_a_mim(records):
    caps = {(d["plus"], d["minus"]) for d in records[True]["devices"] if d["model"] == "cap_cmim"}
    assert {("VBN", "VSS"), ("VBP", "VDD")} <= caps


def test_fast_start_switches_both_ends(records):
    devices = by_name(records[True])
    first, second, bottom = devices["MFP1"], devices["MFP2"], devices["MFN"]
    assert (first["model"], first["s"], first["d"], first["g"]) == \
        ("sg13_hv_pmos", "VDD", "fm", "PD")
    assert (second["model"], second["s"], second["d"], second["g"]) == \
        ("sg13_hv_pmos", "fm", "ft", "dlb")
    assert (bottom["model"], bottom["s"], bottom["d"], bottom["g"]) == \
        ("sg13_hv_nmos", "VSS", "fb", "RST")


def test_reset_follows_the_one_shot(records):
    devices = by_name(records[True])
    assert (devices["RD"]["plus"], devices["RD"]["minus"]) == ("PD", "dl")
    assert (devices["CD"]["plus"], devices["CD"]["minus"]) == ("dl", "VSS")
    assert (devices["MO4P"]["g"], devices["MO4P"]["d"]) == ("dlb", "RST")
    assert (devices["MO3P"]["g"], devices["MO3P"]["d"]) == ("db", "dlb")
    assert (devices["CK"]["plus"], devices["CK"]["minus"]) == ("VBN", "PDB")
    assert (devices["CKP"]["plus"], devices["CKP"]["minus"]) == ("PD", "VBP")


def test_without_fast_start_the_rest_is_unchanged(records):
    fast, slow = by_name(records[True]), by_name(records[False])
    gone = set(fast) - set(slow)
    assert gone == {"MFP1", "MFP2", "MFN", "RF", "RG"}
    assert not set(slow) - set(fast)
    nets = {net for d in records[False]["devices"] for net in d.values() if isinstance(net, str)}
    assert not {"fm", "ft", "fb"} & nets
    for name in slow:
        assert slow[name] == fast[name]


# ----------------------------------------------------------------------------
# Power-down
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("net, rail, gate", [("VBN", "VSS", "PD")])
def test_power_down_clamps_each_bias_node(records, net, rail, gate):
    clamps = [d for d in records[True]["devices"]
              if d.get("g") == gate and {d.get("d"), d.get("s")} == {net, rail}]
    assert len(clamps) == 1


def test_power_down_opens_every_path_from_vdd(records):
    devices = by_name(records[True])
    for name, drain in (("MV1", "vt"), ("MFP1", "fm")):
        assert (devices[name]["model"], devices[name]["g"], devices[name]["d"]) == \
            ("sg13_hv_pmos", "PD", drain)


# ----------------------------------------------------------------------------
# Design inputs
# ----------------------------------------------------------------------------
def edited_spec(tmp_path, old, new):
    text = (ROOT / "specs/motion_adc.toml").read_text()
    assert old in text
    text = text.replace(old, new).replace('limits = "../signoff', f'limits = "{ROOT}/signoff')
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("old, new, message", [
    ("fast_ratio = 20", "fast_ratio = 15", "units"),
    ("unit_ohm   = 47.5e3", "unit_ohm   = 46e3", "units"),
    ("vcm_mohm   = 1.9\n", "", "vcm_mohm"),
    ("vcm_pf     = 10", 'vcm_pf     = "ten"', "vcm_pf")])
def test_garbled_bias_inputs_are_refused(tmp_path, old, new, message):
    with pytest.raises(SpecError, match=message):
        read_design(edited_spec(tmp_path, old, new))


# ----------------------------------------------------------------------------
# Netlist and reference current against ngspice
# ----------------------------------------------------------------------------
def test_netlist_holds_the_kit_resistors_and_capacitors(sized_build):
    text = (sized_build / "spice" / "bias.spice").read_text()
    assert re.search(r"^XRR rs VSS VSS rppd w=0.5u l=[0-9.]+u b=0$", text, re.M)
    assert "XCV1 VCM VSS cap_cmim w=57.68u l=57.68u" in text
    resistors = re.findall(r"^X\S+ .* rppd ", text, re.M)
    assert len(resistors) == 6, resistors


@pytest.mark.slow
def test_reference_current_against_the_operating_point(sized_build, tmp_path):
    record = json.loads((sized_build / "sizing.json").read_text())["bias"]["bias"]
    corner = predict.deck.read_corners(ROOT / "signoff" / "mod2.limits.toml")["tt"]
    rows = predict.check_cell("bias", record, "bias", sized_build / "spice" / "bias.spice",
                              Path(tmp_path), corner)
    assert {row[1] for row in rows} == {"MR1", "MR2"}
    for _, device, _, predicted, simulated in rows:
        assert predicted == pytest.approx(simulated, rel=0.15), device
