# ============================================================================
# test_size.py  gm/ID sizing of the OTA
# ============================================================================
import dataclasses

import pytest

from tumsize import lut
from tumsize.size import ota
from tumsize.spec import read_design

from conftest import CASES


def test_sizes_are_drawable(tables, design):
    nmos, pmos = tables
    for target in design.otas.values():
        record = ota.size_ota(target, nmos, pmos, design.vdd)
        for device in record["devices"]:
            if device["model"] == "cap_cmim":
                assert device["w"] == device["l"] > 0
                continue
            assert device["wf"] >= 0.3
            assert abs(device["wf"] * 100 - round(device["wf"] * 100)) < 1e-9
            minimum = 0.45 if device["model"] == "sg13_hv_nmos" else 0.40
            assert device["l"] >= minimum
        assert record["predicted"]["current_ua"] <= target.budget_ua
        assert ota.check(record, target) == []


def test_input_pair_has_even_fingers(tables, design):
    nmos, pmos = tables
    record = ota.size_ota(design.otas["ota1"], nmos, pmos, design.vdd)
    pair = [d for d in record["devices"] if d["role"] == "input"]
    assert len(pair) == 2 and all(d["ng"] % 2 == 0 for d in pair)


# ----------------------------------------------------------------------------
# Budget and targets, just inside and just past
# ----------------------------------------------------------------------------
def test_slew_just_inside_budget_sizes(tables):
    design = read_design(CASES / "spec_slew_at_budget.toml")
    record = ota.size_ota(design.otas["ota1"], *tables, design.vdd)
    assert record["predicted"]["current_ua"] <= 6.0


def test_slew_just_past_budget_is_refused(tables):
    design = read_design(CASES / "spec_slew_over_budget.toml")
    with pytest.raises(ota.SizingError, match="exceed the budget"):
        ota.size_ota(design.otas["ota1"], *tables, design.vdd)


def test_tau_and_gain_targets_just_past(tables, design):
    target = design.otas["ota1"]
    record = ota.size_ota(target, *tables, design.vdd)
    pred = record["predicted"]
    inside = dataclasses.replace(target, tau_max_us=pred["tau_us"] * 1.001,
                                 gain_min_db=pred["gain_edge_db"] - 0.01)
    past = dataclasses.replace(target, tau_max_us=pred["tau_us"] * 0.999,
                               gain_min_db=pred["gain_edge_db"] + 0.01)
    assert ota.check(record, inside) == []
    found = ota.check(record, past)
    assert len(found) == 2 and "tau" in found[0] and "gain" in found[1]


# ----------------------------------------------------------------------------
# The edge gain is the lower of the two edges, in either order
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("low_side", [-1, 1])
def test_edge_gain_takes_the_worse_edge(tables, design, monkeypatch, low_side):
    nmos, pmos = tables
    target = design.otas["ota1"]
    record = ota.size_ota(target, nmos, pmos, design.vdd)
    real = ota._rout
    vcm = design.vdd / 2

    def fake(target_, devices, nmos_, pmos_, unit, vdd, vout, *bias, **named):
        rout, inp = real(target_, devices, nmos_, pmos_, unit, vdd, vcm, *bias, **named)
        if abs(vout - vcm) < 1e-9:
            return rout, inp
        side = 1 if vout > vcm else -1
        return (rout / 10 if side == low_side else rout / 2), inp

    monkeypatch.setattr(ota, "_rout", fake)
    pred = ota.predict(target, record["devices"], nmos, pmos, record["unit_ua"], design.vdd,
                       record["fold_v"], record["source_v"], record["half_units"])
    assert pred["gain_edge_db"] == pytest.approx(pred["gain_db"] - 20.0, abs=1e-6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(lut.LutError):
        lut.Table(tmp_path / "sg13_hv_nmos.mos_tt.npz")


# ----------------------------------------------------------------------------
# Bias points of the sized netlists against an ngspice operating point
# ----------------------------------------------------------------------------
OP_DECK = """bias point of {name}
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
.include {bias}
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcm vcm 0 {vcm}
xb vddb 0 0 vbn vbp vcn vcp vcmb fsb bias
xd vdd 0 inp inn outp outn vcm vbn vbp vcn vcp {name}
lp outp inn 1T
ln outn inp 1T
.control
op
print v(xd.fn) v(xd.pn) v(outp)
print -i(vdd)
quit
.endc
.end
"""


@pytest.mark.slow
@pytest.mark.parametrize("name", ["ota1", "ota2"])
def test_fold_and_source_nodes_sit_where_sized(tmp_path, sized_build, design, name):
    import json
    import re

    from tumsize import kit

    record = json.loads((sized_build / "sizing.json").read_text())["ota"][name]
    run = kit.prepare_run_dir(tmp_path / name)
    deck = run / "op.sp"
    deck.write_text(OP_DECK.format(name=name, netlist=sized_build / "spice" / f"{name}.spice",
                                   bias=sized_build / "spice" / "bias.spice",
                                   vdd=design.vdd, vcm=design.vdd / 2))
    text = kit.run_ngspice(deck, run)
    values = {key: float(value) for key, value in
              re.findall(r"v\(([\w.]+)\)\s*=\s*(\S+)", text)}
    assert values["xd.fn"] == pytest.approx(record["fold_v"], abs=0.04)
    assert design.vdd - values["xd.pn"] == pytest.approx(record["source_v"], abs=0.04)
    assert values["outp"] == pytest.approx(design.vdd / 2, abs=0.05)
    # the bias cell feeds one unit into composite references, so the OTA draws
    # the sized current; a reference at half or twice its unit moves it far more
    supply = float(re.search(r"-i\(vdd\)\s*=\s*(\S+)", text).group(1)) * 1e6
    sized = record["predicted"]["current_ua"]
    assert supply == pytest.approx(sized, rel=0.03)
