# ============================================================================
# test_bias.py  bias cell sizing, power-down and fast start
# ============================================================================
import json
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


def string_between(record, prefix, start, end):
    """Units of the series string named prefix that runs from start to end."""
    resistors = [d for d in record["devices"] if d["model"] == "rppd"
                 and d["name"].startswith(prefix)]
    count, net = 0, start
    while net != end:
        step = [d for d in resistors if d["plus"] == net]
        assert len(step) == 1, f"string from {start} breaks at {net}"
        net = step[0]["minus"]
        count += 1
    return count


# ----------------------------------------------------------------------------
# Resistor unit
# ----------------------------------------------------------------------------
def test_unit_strip_by_hand():
    # 260 ohm/sq over 92.2 um by 0.506 um, and 35 ohm um at each end of 0.5 um
    assert bias.unit_length(47.5e3) == 92.2
    assert bias.unit_resistance(92.2) == pytest.approx(260 * 92.2 / 0.506 + 140, rel=1e-9)


# ----------------------------------------------------------------------------
# Dividers
# ----------------------------------------------------------------------------
def test_vcm_divider_and_fast_divider(records, design):
    record = records[True]
    half = design.bias.vcm_mohm * 1e6 / design.bias.unit_ohm / 2
    assert string_between(record, "RV", "vt", "VCM") == half
    assert string_between(record, "RW", "VCM", "VSS") == half
    fast = half / design.bias.fast_ratio
    assert string_between(record, "RF", "ft", "VCM") == fast
    assert string_between(record, "RG", "VCM", "fb") == fast
    assert record["predicted"]["divider_mohm"] == pytest.approx(design.bias.vcm_mohm, rel=0.01)


def test_fast_start_switches_both_ends(records):
    devices = by_name(records[True])
    top, bottom = devices["MFP"], devices["MFN"]
    assert (top["model"], top["s"], top["d"], top["g"]) == ("sg13_hv_pmos", "VDD", "ft", "FSB")
    assert (bottom["model"], bottom["s"], bottom["d"], bottom["g"]) == \
        ("sg13_hv_nmos", "VSS", "fb", "FS")
    assert devices["MKS"]["g"] == "FSB" and devices["MKS"]["d"] == "vnr"


def test_without_fast_start_the_rest_is_unchanged(records):
    fast, slow = by_name(records[True]), by_name(records[False])
    gone = set(fast) - set(slow)
    assert {"MFP", "MFN", "MKS", "RF1", "RG1", "MD1", "MN1"} <= gone
    assert not set(slow) - set(fast)
    nets = {net for d in records[False]["devices"] for net in d.values() if isinstance(net, str)}
    assert not {"FS", "FSB", "ft", "fb", "dl"} & nets
    for name in slow:
        assert slow[name] == fast[name]


# ----------------------------------------------------------------------------
# Power-down
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("net, rail, gate", [("VBN", "VSS", "PD"), ("VCN", "VSS", "PD"),
                                             ("VBP", "VDD", "PDB"), ("VCP", "VDD", "PDB"),
                                             ("VCM", "VSS", "PD"), ("vnr", "VSS", "PD"),
                                             ("vpr", "VDD", "PDB")])
def test_power_down_clamps_each_bias_node(records, net, rail, gate):
    clamps = [d for d in records[True]["devices"]
              if d.get("g") == gate and {d.get("d"), d.get("s")} == {net, rail}]
    assert len(clamps) == 1


def test_power_down_opens_every_path_from_vdd(records):
    devices = by_name(records[True])
    for name, drain in (("MV1", "vt"), ("MS0", "sa")):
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
    assert "XRR1 rs rr1 VSS rppd w=0.5u l=92.2u b=0" in text
    assert "XCV1 VCM VSS cap_cmim w=57.7u l=57.7u" in text


@pytest.mark.slow
def test_reference_current_against_the_operating_point(sized_build, tmp_path):
    record = json.loads((sized_build / "sizing.json").read_text())["bias"]["bias"]
    corner = predict.deck.read_corners(ROOT / "signoff" / "mod2.limits.toml")["tt"]
    rows = predict.check_cell("bias", record, "bias", sized_build / "spice" / "bias.spice",
                              Path(tmp_path), corner)
    assert {row[1] for row in rows} == {"MR1", "MR2"}
    for _, device, _, predicted, simulated in rows:
        assert predicted == pytest.approx(simulated, rel=0.15), device
