# ============================================================================
# test_netlist.py  schematics, netlists and the bench that reads them
# ============================================================================
import json
import re

import pytest

from tumsize import netlist

from conftest import ROOT


@pytest.fixture
def sizing(sized_build):
    return json.loads((sized_build / "sizing.json").read_text())


def test_netlists_hold_every_device_once(sized_build, sizing):
    for name, record in sizing["ota"].items():
        text = (sized_build / "spice" / f"{name}.spice").read_text()
        lines = [line for line in text.splitlines() if line.startswith("X")]
        assert sorted(line.split()[0][1:] for line in lines) == \
            sorted(d["name"] for d in record["devices"])
        assert f".subckt {name} " + " ".join(record["ports"]) in text
        assert not re.search(r"\bm\s*=", text)
        for line, device in zip(lines, record["devices"]):
            if device["model"] == "cap_cmim":
                assert line.split()[1:4] == [device["plus"], device["minus"], "cap_cmim"]
            else:
                assert line.split()[1:5] == [device["d"], device["g"], device["s"], device["b"]]


def test_schematic_uses_kit_symbols(sized_build, sizing):
    for name in sizing["ota"]:
        text = (sized_build / "xschem" / f"{name}.sch").read_text()
        assert "sg13g2_pr/sg13_hv_pmos.sym" in text and "sg13g2_pr/sg13_hv_nmos.sym" in text


def test_committed_views_equal_the_build(sized_build):
    views = ROOT / "views" / "mod2"
    assert (views / "sizing.json").read_text() == (sized_build / "sizing.json").read_text()
    for path in (views / "spice").glob("*.spice"):
        assert path.read_text() == (sized_build / "spice" / path.name).read_text()


def test_bench_bias_and_loads_follow_the_sizing(sizing):
    deck = (ROOT / "benches" / "ota.sp").read_text()
    assert re.search(r"^xb +vddb 0 0 vbn vbp vcn vcp \w+ \w+ bias$", deck, re.M)
    for index, name in ((1, "ota1"), (2, "ota2")):
        assert re.search(rf"^x{index} .* vbn vbp vcn vcp {name}$", deck, re.M)
    for index, name in ((1, "ota1"), (2, "ota2")):
        load = sizing["ota"][name]["load"]
        found = re.search(rf"^xs{index} .* ci=(\d+)f cs=(\d+)f cl=(\d+)f", deck, re.M)
        assert found, f"no servo line for {name}"
        ci, cs, cl = (float(v) for v in found.groups())
        assert ci == load["ci_ff"]
        assert cs == load["cs_ff"] + load["parasitic_ff"]
        assert cl == load["load_ff"] + load["parasitic_ff"]


def test_netlist_with_wrong_ports_fails(tmp_path, sizing):
    record = sizing["ota"]["ota1"]
    path = tmp_path / "ota1.spice"
    path.write_text(".subckt ota1 VDD VSS INN INP OUTP OUTN VCM VBN VBP VCN VCP\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.clean_netlist(path, record)


def test_netlist_with_a_missing_device_fails(tmp_path, sizing):
    record = sizing["ota"]["ota1"]
    path = tmp_path / "ota1.spice"
    path.write_text(".subckt ota1 " + " ".join(record["ports"]) +
                    "\nXMS1 fn VBN VSS VSS sg13_hv_nmos w=8u l=8u ng=8\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="devices"):
        netlist.clean_netlist(path, record)
