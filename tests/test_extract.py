# ============================================================================
# test_extract.py  finger merge, schematic names and extraction runs
# ============================================================================
import json

import pytest

from tumsize import extract
from tumsize.extract import ExtractError

from conftest import BUILD, CASES


def read(name):
    return extract.read_netlist_file(CASES / name)


def by_gate_and_drain(circuit):
    return {(device.model, device.nets[1], frozenset((device.nets[0], device.nets[2])),
             device.nets[3], round(device.params["l"] * 1e9)): device
            for device in circuit.mos()}


# ----------------------------------------------------------------------------
# SPICE values
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [("1.36p", 1.36e-12), ("0.16828m", 1.6828e-4),
                                         ("1e-06", 1e-6), ("2.5MEG", 2.5e6), ("95f", 95e-15),
                                         ("4u", 4e-6), ("-3", -3.0), ("1.0e3k", 1e6)])
def test_spice_values(text, value):
    assert extract.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "one", "1.2.3p", "3q", "p4"])
def test_garbled_values_fail(text):
    with pytest.raises(ExtractError):
        extract.spice_value(text)


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------
def test_unequal_fingers_in_both_orientations_are_summed():
    merged = extract.merge(read("extract_fingers.spice"))
    nmos = [device for device in merged.mos() if device.model == "sg13_hv_nmos"]
    assert len(nmos) == 1
    device = nmos[0]
    assert device.nets == ["OUT", "IN", "VSS", "VSS"]
    assert device.params["w"] == pytest.approx(3.5e-6)
    assert device.params["ng"] == 3
    # X$2 is drawn with source and drain swapped, so its as is a drain area
    assert device.params["ad"] == pytest.approx(0.19e-12 + 0.19e-12 + 0.12e-12)
    assert device.params["as"] == pytest.approx(0.34e-12 + 0.44e-12 + 0.10e-12)
    assert device.params["pd"] == pytest.approx(1.38e-6 + 1.38e-6 + 1.3e-6)
    assert device.params["ps"] == pytest.approx(2.68e-6 + 4.68e-6 + 1.1e-6)


def test_shorted_dummy_is_dropped_and_other_devices_stay():
    merged = extract.merge(read("extract_fingers.spice"))
    pmos = [device for device in merged.mos() if device.model == "sg13_hv_pmos"]
    assert [device.nets for device in pmos] == [["OUT", "IN", "VDD", "VDD"]]


def test_capacitors_in_parallel_are_summed_and_self_capacitance_dropped():
    merged = extract.merge(read("extract_fingers.spice"))
    values = {frozenset((first, second)): value for _, first, second, value in merged.capacitors}
    assert values == {frozenset(("OUT", "VSS")): pytest.approx(2e-15),
                      frozenset(("$9", "IN")): pytest.approx(2e-15)}


def test_other_length_bulk_gate_and_series_pair_stay_apart():
    circuit = read("extract_apart.spice")
    merged = extract.merge(circuit)
    assert len(merged.devices) == len(circuit.devices) == 6
    assert all(device.params["ng"] == 1 for device in merged.devices)


def test_merge_is_the_same_in_either_order():
    circuit = read("extract_fingers.spice")
    reverse = extract.Circuit(circuit.name, circuit.ports, list(reversed(circuit.devices)),
                              circuit.capacitors)
    first, second = extract.merge(circuit), extract.merge(reverse)
    for key, device in by_gate_and_drain(first).items():
        other = by_gate_and_drain(second)[key]
        assert other.params["w"] == pytest.approx(device.params["w"])
        assert other.params["ng"] == device.params["ng"]
        source_of = {device.nets[2]: (device.params["as"], device.params["ps"]),
                     device.nets[0]: (device.params["ad"], device.params["pd"])}
        other_of = {other.nets[2]: (other.params["as"], other.params["ps"]),
                    other.nets[0]: (other.params["ad"], other.params["pd"])}
        for net, (area, perimeter) in source_of.items():
            assert other_of[net][0] == pytest.approx(area)
            assert other_of[net][1] == pytest.approx(perimeter)


def test_resistor_on_a_device_terminal_is_refused():
    with pytest.raises(ExtractError, match="resistors on device terminals"):
        extract.merge(read("extract_resistive.spice"))


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
# ----------------------------------------------------------------------------
# rppd strings
# ----------------------------------------------------------------------------
STRING = """.subckt s A B VSS
XR1 A n1 VSS rppd w=0.5u l=92.2u
XR2 n2 n1 VSS rppd w=0.5u l=92.2u
XR3 n2 B VSS rppd w=0.5u l=50u
M1 B A VSS VSS sg13_hv_nmos w=1u l=1u
C1 n1 VSS 2f
C2 n2 A 1f
.ends s
"""


def test_series_strips_become_one_device_of_the_string_resistance():
    merged = extract.merge(extract.read_netlist(STRING))
    strips = [device for device in merged.devices if device.model == "rppd"]
    assert len(strips) == 1 and set(strips[0].nets) == {"A", "B", "VSS"}
    # each joint adds two ends of 70 ohm, 140 ohm x 0.506 um / 260 ohm/sq of body
    joint = 2 * 70 * 0.506e-6 / 260
    assert strips[0].params["l"] == pytest.approx(234.4e-6 + 2 * joint, rel=1e-9)
    sheet, ends = 260 / 0.506e-6, 2 * 70
    three = sum(sheet * length + ends for length in (92.2e-6, 92.2e-6, 50e-6))
    assert sheet * strips[0].params["l"] + ends == pytest.approx(three, rel=1e-9)


def test_joint_capacitance_goes_half_to_each_end():
    merged = extract.merge(extract.read_netlist(STRING))
    caps = {frozenset((first, second)): value for _, first, second, value in merged.capacitors}
    assert caps[frozenset(("A", "VSS"))] == pytest.approx(1e-15)
    assert caps[frozenset(("B", "VSS"))] == pytest.approx(1e-15)
    assert caps[frozenset(("A", "B"))] == pytest.approx(0.5e-15)
    assert sum(caps.values()) == pytest.approx(2.5e-15)


@pytest.mark.parametrize("old, new", [("XR3 n2 B VSS rppd w=0.5u", "XR3 n2 B VSS rppd w=1u"),
                                      ("XR3 n2 B VSS", "XR3 n2 B VDD"),
                                      ("M1 B A VSS", "M1 n2 A VSS")])
def test_strips_of_another_width_bulk_or_a_tapped_joint_stay_apart(old, new):
    merged = extract.merge(extract.read_netlist(STRING.replace(old, new)))
    strips = sorted(device.name for device in merged.devices if device.model == "rppd")
    assert strips == ["XR1", "XR3"]


def test_a_ring_of_strips_is_refused():
    ring = ".subckt r A\nXR1 n1 n2 A rppd w=0.5u l=1u\nXR2 n2 n1 A rppd w=0.5u l=1u\n.ends r\n"
    with pytest.raises(ExtractError, match="ring"):
        extract.merge(extract.read_netlist(ring))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractError, match="no netlist"):
        extract.read_netlist_file(tmp_path / "absent.spice")


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("\n* nothing\n")
    with pytest.raises(ExtractError):
        extract.read_netlist_file(path)


def test_garbled_netlist_fails():
    with pytest.raises(ExtractError, match="not a SPICE number"):
        read("extract_garbled.spice")


@pytest.mark.parametrize("text, words", [
    (".subckt c A\nX1 A A A sg13_hv_nmos w=1u l=1u\n.ends\n", "3 terminals"),
    (".subckt c A\nX1 A A A A sg13_hv_nmos l=1u\n.ends\n", "positive w"),
    (".subckt c A\nX1 A A A A sg13_hv_nmos w=1u l=1u\n", "no .ends"),
    (".subckt c A\nQ1 A A A npn\n.ends\n", "unknown element"),
    ("X1 A A A A sg13_hv_nmos w=1u l=1u\n", "outside a subcircuit"),
    (".subckt a A\nX1 A A A A sg13_hv_nmos w=1u l=1u\n.ends\n.subckt b B\n"
     "X1 B B B B sg13_hv_nmos w=1u l=1u\n.ends\n", "2 subcircuits"),
])
def test_malformed_netlists_fail(text, words):
    with pytest.raises(ExtractError, match=words):
        extract.read_netlist(text)


# ----------------------------------------------------------------------------
# Schematic names and the written netlist
# ----------------------------------------------------------------------------
def test_layout_nets_take_the_schematic_names():
    layout = extract.merge(read("extract_layout.spice"))
    nets, devices, matched = extract.schematic_names(layout, read("extract_schematic.spice"))
    assert matched
    assert nets["$3"] == "mid"
    renamed = extract.rename(layout, nets, devices)
    assert sorted(device.name for device in renamed.devices) == ["XMN1", "XMN2", "XMP1", "XMP2"]
    text = extract.write_netlist(renamed, "test")
    assert "$" not in text and " mid " in text
    assert text.count("pre_layout=0") == 4


def test_a_layout_that_does_not_match_keeps_its_own_names():
    layout = extract.merge(read("extract_layout.spice"))
    layout.devices = layout.devices[:-1]
    nets, devices, matched = extract.schematic_names(layout, read("extract_schematic.spice"))
    assert not matched
    text = extract.write_netlist(extract.rename(layout, nets, devices), "test")
    assert "$" not in text


def test_written_netlist_reads_back_the_same():
    merged = extract.merge(read("extract_fingers.spice"))
    again = extract.read_netlist(extract.write_netlist(
        extract.rename(merged, {"$9": "n9"}, {}), "test"))
    assert len(again.devices) == len(merged.devices)
    for first, second in zip(merged.devices, again.devices):
        for key in ("w", "l", "as", "ad", "ps", "pd", "ng"):
            assert second.params[key] == pytest.approx(first.params[key], rel=1e-5)
    assert sum(value for *_, value in again.capacitors) == pytest.approx(4e-15)


def test_ports_that_differ_from_the_schematic_fail():
    layout = extract.merge(read("extract_layout.spice"))
    layout.ports = ["VDD", "VSS", "IN", "OUTX"]
    with pytest.raises(ExtractError, match="ports"):
        extract.schematic_names(layout, read("extract_schematic.spice"))


def test_absent_klayout_pex_fails(tmp_path):
    with pytest.raises(ExtractError, match="not installed"):
        extract.run_kpex(tmp_path / "kpex", tmp_path / "a.gds", tmp_path / "a.spice", "a",
                         tmp_path)


def test_unknown_engine_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "gds" / "cell.gds").write_bytes(b"")
    (tmp_path / "spice" / "cell.spice").write_text((CASES / "extract_schematic.spice")
                                                   .read_text())
    with pytest.raises(ExtractError, match="unknown engine"):
        extract.extract_cell("cell", tmp_path / "gds" / "cell.gds",
                             tmp_path / "spice" / "cell.spice", tmp_path / "out", "magic")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ExtractError, match="no layout"):
        extract.extract_cell("cell", tmp_path / "cell.gds", CASES / "extract_schematic.spice",
                             tmp_path / "out")


# ----------------------------------------------------------------------------
# Extracted OTAs of the build
# ----------------------------------------------------------------------------
@pytest.mark.slow
@pytest.mark.parametrize("cell", ["ota1", "ota2"])
def test_extracted_otas_are_merged_and_named(cell):
    summary_path = BUILD / "extracted" / f"{cell}.json"
    if not summary_path.is_file():
        pytest.fail(f"no {summary_path}, run make extract")
    summary = json.loads(summary_path.read_text())
    assert summary["engine"] == "kpex" and summary["matched"]
    assert summary["instances_extracted"] > summary["instances_schematic"]
    assert summary["instances_merged"] <= summary["instances_schematic"]
    netlist = extract.read_netlist_file(BUILD / "extracted" / f"{cell}.spice")
    schematic = extract.read_netlist_file(BUILD / "spice" / f"{cell}.spice")
    assert netlist.ports == schematic.ports
    inner = {net for device in schematic.mos() for net in device.nets}
    named = {net for device in netlist.mos() for net in device.nets}
    assert named == inner


# ----------------------------------------------------------------------------
# MIM devices put back from the kit's device extraction
# ----------------------------------------------------------------------------
MIM_NETLIST = """.subckt cap VCM VSS
X1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u
C1 VCM VSS {plate}
C2 VCM VSS 20f
.ends
"""


def mim_run(tmp_path, plate, devices="C$1 VCM VSS cap_cmim w=57.7u l=57.7u A=3329.29p P=230.8u m=1"):
    run = tmp_path / "run"
    folder = run / "kpex" / "cap__cap"
    folder.mkdir(parents=True)
    (folder / "cap_extracted.cir").write_text(f".SUBCKT cap VCM VSS\n{devices}\n.ENDS\n")
    circuit = extract.read_netlist(MIM_NETLIST.format(plate=plate))
    return extract.with_mim(circuit, extract.mim_devices(run, "cap"))


def test_mim_plate_capacitance_is_taken_out_once(tmp_path):
    # 1.5 fF/um2 over 57.7 um square and 40 aF/um of edge: 4.9939 pF + 9.2 fF
    nominal = 1.5e-15 * 57.7 ** 2 + 40e-18 * 4 * 57.7
    circuit = mim_run(tmp_path, "5.010p")
    mims = [device for device in circuit.devices if device.model == "cap_cmim"]
    assert [(device.nets, device.params) for device in mims] == \
        [(["VCM", "VSS"], {"w": pytest.approx(57.7e-6), "l": pytest.approx(57.7e-6)})]
    assert [value for *_, value in circuit.capacitors] == \
        [pytest.approx(5.010e-12 + 20e-15 - nominal)]


@pytest.mark.parametrize("plate", ["4.4p", "0.5p"])
def test_mim_missing_from_the_wiring_fails(tmp_path, plate):
    with pytest.raises(ExtractError, match="less than"):
        mim_run(tmp_path, plate)


def test_device_extraction_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ExtractError, match="no device extraction"):
        extract.mim_devices(tmp_path, "cap")
    with pytest.raises(ExtractError, match="positive"):
        mim_run(tmp_path, "5.01p", devices="C$1 VCM VSS cap_cmim w=0u l=57.7u")
