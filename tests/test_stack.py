# ============================================================================
# test_stack.py  stack engine wire R and C against the line formula
# ============================================================================
import re
import time

import klayout.db as db
import pytest
from scipy.special import ellipk

from tumsize import extract, stack

from conftest import BUILD

EPS0 = 8.854e-3     # fF/um
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
UNDER_METAL1 = ("fox", "nitride", "dummyOx")
UNDER_METAL2 = UNDER_METAL1 + ("ox1",)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def kit_itf(pdk):
    return pdk / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


def itf_fields(path):
    """Name to numeric fields of each ITF record, first occurrence wins."""
    fields = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{(.*)\}", line)
        if match and match.group(2) not in fields:
            pairs = re.findall(r"(\w+)=([-\d.]+)\b", match.group(3))
            fields[match.group(2)] = {key: float(value) for key, value in pairs}
    return fields


class Drawing:
    def __init__(self, name="wires"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))

    def wire(self, name, length, width, y=0):
        self.box(METAL2, 0, y, length, y + width)
        self.label(METAL2_TEXT, name, 100, y + width // 2)
        self.label(METAL2_TEXT, name, length - 100, y + width // 2)

    def ground(self, y=-20000):
        self.box(METAL1, 0, y, 1000, y + 1000)
        self.label(METAL1_TEXT, "VSS", 500, y + 500)

    def write(self, path):
        self.layout.write(str(path))
        return path


def wire_layout(tmp_path, length, width, name="wires"):
    drawing = Drawing(name)
    drawing.wire("W", length, width)
    drawing.ground()
    return drawing.write(tmp_path / f"{name}.gds")


def net(result, name):
    return next(item for item in result.nets if item["net"] == name)


def coupling(result, first, second):
    values = [value for a, b, value in result.couplings if {a, b} == {first, second}]
    assert len(values) == 1
    return values[0]


def under(fields, names):
    """Total thickness of the dielectrics named and their mean permittivity."""
    below = [fields[name] for name in names]
    height = sum(layer["THICKNESS"] for layer in below)
    return height, sum(layer["THICKNESS"] * layer["ER"] for layer in below) / height


def sakurai(er, height, thickness, area, perimeter):
    return EPS0 * er * (1.15 * area / height + 1.40 * (thickness / height) ** 0.222 * perimeter)


# ----------------------------------------------------------------------------
# Layer stack
# ----------------------------------------------------------------------------
def test_itf_heights(pdk):
    path = kit_itf(pdk)
    fields = itf_fields(path)
    layers = stack.read_itf(path)
    metal1 = sum(fields[name]["THICKNESS"] for name in ("fox", "nitride", "dummyOx"))
    metal2 = metal1 + fields["ox1"]["THICKNESS"]
    assert layers.conductors["Metal1"].bottom == pytest.approx(metal1)
    assert layers.conductors["Metal2"].bottom == pytest.approx(metal2)
    assert layers.conductors["GatPoly"].bottom == pytest.approx(fields["fox"]["THICKNESS"])
    assert layers.conductors["Metal2"].rpsq == pytest.approx(0.088)
    assert layers.via("Metal1", "Metal2").rpv == pytest.approx(fields["Via1"]["RPV"])
    assert layers.via("Activ", "Metal1").rpv == pytest.approx(fields["ContIntActiv"]["RPV"])


@pytest.mark.parametrize("bad", [
    "CONDUCTOR Metal3            {THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=abc }",
    "CONDUCTOR Metal3            {THICKNESS=0.490  WMIN=0.2 SMIN=0.21 }",
    "CONDUCTOR Metal3  THICKNESS=0.490 RPSQ=0.088",
    "Metal3 is here",
])
def test_itf_garbled(pdk, tmp_path, bad):
    text = kit_itf(pdk).read_text()
    lines = [bad if line.startswith("CONDUCTOR Metal3") else line
             for line in text.splitlines()]
    path = tmp_path / "garbled.itf"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(stack.StackError, match=r"garbled.itf:\d+"):
        stack.read_itf(path)


def test_itf_missing(tmp_path):
    with pytest.raises(stack.StackError, match="not found"):
        stack.read_itf(tmp_path / "absent.itf")


# ----------------------------------------------------------------------------
# Straight wire
# ----------------------------------------------------------------------------
def test_metal2_wire(pdk, tmp_path):
    fields = itf_fields(kit_itf(pdk))
    below = [fields[name] for name in ("fox", "nitride", "dummyOx", "ox1")]
    height = sum(layer["THICKNESS"] for layer in below)
    er = sum(layer["THICKNESS"] * layer["ER"] for layer in below) / height
    thickness = fields["Metal2"]["THICKNESS"]
    length, width = 40.0, 0.5

    area = length * width
    perimeter = 2 * (length + width)
    expected = EPS0 * er * (1.15 * area / height
                            + 1.40 * (thickness / height) ** 0.222 * perimeter)
    result = stack.extract(wire_layout(tmp_path, 40000, 500), "wires", ["W", "VSS"])
    wire = net(result, "W")
    assert wire["c_ff"] == pytest.approx(expected, rel=0.02)
    assert wire["r_ohm"] == pytest.approx(0.088 * length / width, rel=0.01)
    assert wire["rc_ns"] == pytest.approx(wire["r_ohm"] * wire["c_ff"] * 1e-6)
    assert re.search(r"^Cw_W W VSS [\d.]+f$", result.netlist, re.M)
    assert ".subckt wires W VSS" in result.netlist
    assert result.devices == 0

    longer = stack.extract(wire_layout(tmp_path, 80000, 500, "longer"), "longer",
                           ["W", "VSS"])
    double = net(longer, "W")
    assert double["c_ff"] / wire["c_ff"] == pytest.approx(2.0, rel=0.05)
    assert double["r_ohm"] / wire["r_ohm"] == pytest.approx(2.0, rel=0.01)


def coplanar_strips(spacing, width):
    k = spacing / (spacing + 2 * width)
    return ellipk(1 - k * k) / ellipk(k * k)


def parallel_wires(tmp_path, spacing, length=40000, width=300):
    drawing = Drawing("pair")
    drawing.wire("A", length, width)
    drawing.wire("B", length, width, y=width + spacing)
    drawing.ground()
    path = drawing.write(tmp_path / f"pair{spacing}.gds")
    return stack.extract(path, "pair", ["A", "B", "VSS"])


def test_parallel_wires(pdk, tmp_path):
    fields = itf_fields(kit_itf(pdk))
    er = fields["ox2"]["ER"]
    thickness = fields["Metal2"]["THICKNESS"]
    narrowest = fields["Metal2"]["WMIN"]
    length, width, spacing = 40.0, 0.3, 0.5

    results, side = {}, {}
    for gap in (spacing, 2 * spacing):
        result = results[gap] = parallel_wires(tmp_path, round(gap * 1000))
        found = coupling(result, "A", "B")
        fringe = EPS0 * er * length * coplanar_strips(gap, narrowest)
        assert found == pytest.approx(EPS0 * er * length * thickness / gap + fringe, rel=0.05)
        assert re.search(r"^Cc_1 A B [\d.]+f$", result.netlist, re.M)
        wire = net(result, "A")
        assert wire["c_ff"] == pytest.approx(wire["c_ground_ff"] + found)
        side[gap] = found - fringe
    assert side[2 * spacing] / side[spacing] == pytest.approx(0.5, rel=0.05)

    # Facing edge keeps part of its fringe
    height, er_below = under(fields, UNDER_METAL2)
    perimeter = 2 * (length + width) - length * (1 - spacing / stack.SIDEWALL_REACH)
    ground = sakurai(er_below, height, thickness, length * width, perimeter)
    assert net(results[spacing], "A")["c_ground_ff"] == pytest.approx(ground, rel=0.02)


@pytest.mark.parametrize("upper_first", [False, True])
def test_crossing_plates(pdk, tmp_path, upper_first):
    fields = itf_fields(kit_itf(pdk))
    gap = fields["ox1"]["THICKNESS"] - fields["Metal1"]["THICKNESS"]
    er = fields["ox1"]["ER"]
    drawing = Drawing("cross")
    plates = [(METAL1, METAL1_TEXT, "LOW", (0, 0, 10000, 10000)),
              (METAL2, METAL2_TEXT, "HIGH", (3000, -5000, 7000, 15000))]
    if upper_first:
        plates.reverse()
    for layer, text, name, (x0, y0, x1, y1) in plates:
        drawing.box(layer, x0, y0, x1, y1)
        drawing.label(text, name, x0 + 500, y0 + 500)
    drawing.ground()
    result = stack.extract(drawing.write(tmp_path / "cross.gds"), "cross",
                           ["LOW", "HIGH", "VSS"])

    overlap = 4.0 * 10.0
    assert coupling(result, "LOW", "HIGH") == pytest.approx(EPS0 * er * overlap / gap, rel=0.02)
    assert len(re.findall(r"^Cc_\d+ ", result.netlist, re.M)) == 1

    # Shielded part leaves the upper plate's ground, the lower plate still faces the substrate
    height, er_below = under(fields, UNDER_METAL2)
    ground = sakurai(er_below, height, fields["Metal2"]["THICKNESS"], 80.0 - overlap, 48.0)
    assert net(result, "HIGH")["c_ground_ff"] == pytest.approx(ground, rel=0.02)
    height, er_below = under(fields, UNDER_METAL1)
    ground = sakurai(er_below, height, fields["Metal1"]["THICKNESS"], 100.0, 40.0)
    assert net(result, "LOW")["c_ground_ff"] == pytest.approx(ground, rel=0.02)


@pytest.mark.parametrize("slow_first", [True, False])
def test_report_order(tmp_path, slow_first):
    drawing = Drawing()
    wires = [("SLOW", 100000, 300), ("FAST", 10000, 1000)]
    if not slow_first:
        wires.reverse()
    for index, (name, length, width) in enumerate(wires):
        drawing.wire(name, length, width, y=index * 5000)
    drawing.ground()
    result = stack.extract(drawing.write(tmp_path / "two.gds"), "wires",
                           ["FAST", "SLOW", "VSS"])
    rows = [line.split()[0] for line in stack.report(result).splitlines()[2:]]
    assert rows[0] == "SLOW"
    assert rows.index("FAST") < rows.index("VSS")
    assert [item["net"] for item in result.nets] == ["FAST", "SLOW", "VSS"]


def test_dollar_label(tmp_path):
    drawing = Drawing()
    drawing.wire("$7", 10000, 300)
    drawing.ground()
    result = stack.extract(drawing.write(tmp_path / "dollar.gds"), "wires", ["VSS"])
    assert "$" not in result.netlist
    assert re.search(r"^Cw_n\d+ n\d+ VSS ", result.netlist, re.M)


# ----------------------------------------------------------------------------
# MOS device
# ----------------------------------------------------------------------------
def nmos_layout(tmp_path, thick=True):
    drawing = Drawing("nmos")
    activ, poly, cont, psd, oxide = (1, 0), (5, 0), (6, 0), (14, 0), (44, 0)
    drawing.box(activ, 0, 0, 2000, 1000)
    drawing.box(poly, 700, -180, 1300, 1800)
    if thick:
        drawing.box(oxide, -700, -2200, 2700, 1700)
    for x, name in ((200, "S"), (1640, "D")):
        drawing.box(cont, x, 420, x + 160, 580)
        drawing.box(METAL1, x - 50, 300, x + 210, 700)
        drawing.label(METAL1_TEXT, name, x + 80, 500)
    drawing.box(cont, 920, 1500, 1080, 1660)
    drawing.box(METAL1, 870, 1450, 1130, 1710)
    drawing.label(METAL1_TEXT, "G", 1000, 1580)

    drawing.box(activ, 0, -1500, 2000, -1140)
    drawing.box(psd, -30, -1530, 2030, -1110)
    drawing.box(cont, 920, -1400, 1080, -1240)
    drawing.box(METAL1, 0, -1500, 2000, -1140)
    drawing.label(METAL1_TEXT, "VSS", 1000, -1320)
    return drawing.write(tmp_path / "nmos.gds")


def test_nmos_device(tmp_path):
    result = stack.extract(nmos_layout(tmp_path), "nmos", ["D", "G", "S", "VSS"])
    devices = [line.split() for line in result.netlist.splitlines() if line.startswith("Xm")]
    assert len(devices) == 1 and result.devices == 1
    name, drain, gate, source, bulk, model, *values = devices[0]
    assert sorted([drain, source]) == ["D", "S"]
    assert (gate, bulk, model) == ("G", "VSS", "sg13_hv_nmos")
    assert values[:2] == ["w=1u", "l=0.6u"] and values[-1] == "ng=1"
    assert net(result, "G")["c_ff"] > 0


def test_thin_gate_fails(tmp_path):
    with pytest.raises(stack.StackError, match="ThickGateOx"):
        stack.extract(nmos_layout(tmp_path, thick=False), "nmos", ["D", "G", "S", "VSS"])


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def test_missing_port(tmp_path):
    with pytest.raises(stack.StackError, match="no net labelled OUT"):
        stack.extract(wire_layout(tmp_path, 10000, 300), "wires", ["W", "OUT", "VSS"])


def test_missing_ground(tmp_path):
    drawing = Drawing()
    drawing.wire("W", 10000, 300)
    with pytest.raises(stack.StackError, match="ground net VSS"):
        stack.extract(drawing.write(tmp_path / "floating.gds"), "wires", ["W"])


def test_missing_gds(tmp_path):
    with pytest.raises(stack.StackError, match="not found"):
        stack.extract(tmp_path / "absent.gds", "wires", ["W"])


def test_unreadable_gds(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    with pytest.raises(stack.StackError, match="cannot read"):
        stack.extract(path, "wires", ["W"])


def test_wrong_cell(tmp_path):
    with pytest.raises(stack.StackError, match="no cell 'other'"):
        stack.extract(wire_layout(tmp_path, 10000, 300), "other", ["W", "VSS"])


def test_empty_cell(tmp_path):
    drawing = Drawing("empty")
    with pytest.raises(stack.StackError, match="no conductor shapes"):
        stack.extract(drawing.write(tmp_path / "empty.gds"), "empty", [])


def test_shorted_labels(tmp_path):
    drawing = Drawing()
    drawing.box(METAL2, 0, 0, 10000, 300)
    drawing.label(METAL2_TEXT, "A", 100, 150)
    drawing.label(METAL2_TEXT, "B", 9900, 150)
    drawing.ground()
    with pytest.raises(stack.StackError, match="labels A,B"):
        stack.extract(drawing.write(tmp_path / "short.gds"), "wires", ["A", "B", "VSS"])


@pytest.mark.parametrize("layer, what", [((36, 0), "MIM"), ((128, 0), "PolyRes"),
                                          ((28, 0), "SalBlock")])
def test_unextracted_device(tmp_path, layer, what):
    drawing = Drawing()
    drawing.wire("W", 10000, 300)
    drawing.ground()
    drawing.box(layer, 2000, 2000, 6000, 6000)
    with pytest.raises(stack.StackError, match=what):
        stack.extract(drawing.write(tmp_path / "device.gds"), "wires", ["W", "VSS"])


def test_unextracted_device_in_subcell(tmp_path):
    drawing = Drawing()
    drawing.wire("W", 10000, 300)
    drawing.ground()
    child = drawing.layout.create_cell("cap")
    child.shapes(drawing.layout.layer(36, 0)).insert(db.Box(0, 0, 4000, 4000))
    drawing.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(2000, 2000)))
    with pytest.raises(stack.StackError, match="MIM"):
        stack.extract(drawing.write(tmp_path / "nested.gds"), "wires", ["W", "VSS"])


# ----------------------------------------------------------------------------
# OTA layout
# ----------------------------------------------------------------------------
# Total capacitance on OUTP of the same layout, klayout-pex 2.5D and Magic
KPEX_OUTP_FF  = 59.4
MAGIC_OUTP_FF = 74.1


@pytest.mark.xfail(strict=True, raises=stack.StackError,
                   reason="listed miss: the stack engine refuses TopMetal1 and MIM shapes, and ota1 "
                   "carries its own cap_cmim loads since issue 22 (tumsize:miss:stack_engine_mim)")
@pytest.mark.slow
def test_ota1(study):
    gds = BUILD / "gds" / "ota1.gds"
    spice = BUILD / "spice" / "ota1.spice"
    for path in (gds, spice):
        if not path.is_file():
            pytest.fail(f"{path} is missing, run make layout")
    header = re.search(r"^\.subckt\s+ota1\s+(.*)$", spice.read_text(), re.M | re.I)
    ports = header.group(1).split()
    assert ports == ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "VBN", "VBP", "VCN",
                     "VCP"]

    start = time.perf_counter()
    result = stack.extract(gds, "ota1", ports)
    seconds = time.perf_counter() - start
    fingers = [line for line in result.netlist.splitlines() if line.startswith("Xm")]
    schematic = extract.read_netlist_file(spice)
    drawn = sum(int(device.params.get("ng", 1)) for device in schematic.mos())
    assert len(fingers) == result.devices == drawn
    assert f".subckt ota1 {' '.join(ports)}" in result.netlist
    assert {item["net"] for item in result.nets} >= set(ports)
    outp = net(result, "OUTP")
    neighbours = sorted(((value, a if b == "OUTP" else b) for a, b, value in result.couplings
                         if "OUTP" in (a, b)), reverse=True)
    worst = max(result.nets, key=lambda item: item["rc_ns"])
    figures = [f"stack ota1: {result.devices} fingers in {seconds:.1f} s, "
               f"OUTP C {outp['c_ff']:.2f} fF ({outp['c_ground_ff']:.2f} fF to VSS) "
               f"R {outp['r_ohm']:.1f} ohm R*C {outp['rc_ns']:.4f} ns",
               "stack ota1: OUTP couples to " + ", ".join(f"{name} {value:.2f} fF"
                                                         for value, name in neighbours[:3]),
               f"stack ota1: worst R*C {worst['net']} C {worst['c_ff']:.2f} fF "
               f"R {worst['r_ohm']:.1f} ohm R*C {worst['rc_ns']:.4f} ns"]
    study.extend(figures)
    print("\n".join(figures))
    for reference in (KPEX_OUTP_FF, MAGIC_OUTP_FF):
        assert reference / 1.5 < outp["c_ff"] < reference * 1.5
