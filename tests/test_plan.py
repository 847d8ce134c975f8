# ============================================================================
# test_plan.py  loop plan: coefficients, swing rule, budgets and agreement
# ============================================================================
import json
import time

import pytest

from tumsize import cli, plan
from tumsize.spec import read_design

from conftest import CASES, ROOT


@pytest.fixture(scope="module")
def shipped():
    design = read_design(ROOT / "specs" / "motion_adc.toml")
    start = time.monotonic()
    result = plan.make_plan(design)
    return design, result, time.monotonic() - start


def test_plan_of_the_shipped_design(shipped, study):
    design, result, seconds = shipped
    units = result["coefficients"]["units"]
    assert (units["cs1"], units["ci1"], units["cs2"], units["ci2"], units["cd2"]) == (2, 16, 4, 8, 1)
    assert result["coefficients"]["g"] == pytest.approx(2 * result["coefficients"]["k1"])
    swings = result["swings_v"]["-6"]
    assert swings["integrator1"] <= 0.8 and swings["integrator2"] <= 0.8
    assert seconds < 30
    study.append(f"plan of specs/motion_adc.toml in {seconds:.1f} s: integrator peaks "
                 f"{swings['integrator1']:.3f} V and {swings['integrator2']:.3f} V at -6 dBFS")


def test_given_ratio_that_breaks_the_rule_is_replaced():
    result = plan.make_plan(read_design(CASES / "spec_k1_quarter.toml"))
    assert "break the swing rule" in result["coefficients"]["reason"]
    assert result["coefficients"]["k1"] < 0.25
    assert result["swings_v"]["-6"]["integrator1"] <= 0.8


def test_impossible_rule_is_refused(tmp_path, capsys):
    code = cli.main(["plan", str(CASES / "spec_swing_impossible.toml"), "--out", str(tmp_path)])
    assert code != 0
    assert "no capacitor ratio" in capsys.readouterr().err
    assert not (tmp_path / "plan.json").exists()


def test_wrong_dac_weight_is_refused():
    with pytest.raises(plan.PlanError, match="not 2 k1"):
        plan.make_plan(read_design(CASES / "spec_g_wrong.toml"))


def test_budgets_by_hand(shipped):
    design, result, _ = shipped
    ota1 = result["ota"]["ota1"]
    beta = 800 / (800 + 100 + 20)
    assert ota1["beta"] == pytest.approx(beta)
    assert ota1["load_ff"] == pytest.approx(200 + 20 + (1 - beta) * 800)
    tau = (1 / (2 * 256e3) - 100e-9 - 0.1e-6) / 8.111
    assert ota1["tau_us"] == pytest.approx(tau * 1e6, rel=1e-3)
    assert ota1["gm_us"] == pytest.approx(ota1["load_ff"] * 1e-15 / (beta * tau) * 1e6, rel=1e-3)
    noise = result["noise"]
    kt = 1.380649e-23 * (85 + 273.15)
    assert noise["ktc_v2"] + noise["ota_v2"] == pytest.approx(8 * kt / 100e-15 / 128)


def test_agreement_just_inside_and_just_past(shipped):
    design, result, _ = shipped
    planned = result["ota"]["ota1"]
    sized = {"ota": {"ota1": {"predicted": {
        "load_eff_ff": planned["load_ff"], "tau_us": planned["tau_us"] * 0.999,
        "gm_us": planned["gm_us"] * 1.001, "gbw_mhz": planned["gbw_mhz"] * 1.001,
        "slew_ua": planned["slew_ua"] * 1.001}}}}
    rows = {r["figure"]: r for r in plan.agreement(design, result["ota"], sized) if r["ota"] == "ota1"}
    assert all(r["agrees"] for r in rows.values())
    past = json.loads(json.dumps(sized))
    values = past["ota"]["ota1"]["predicted"]
    values.update(tau_us=planned["tau_us"] * 1.001, gm_us=planned["gm_us"] * 0.999,
                  load_eff_ff=planned["load_ff"] * 1.11)
    rows = {r["figure"]: r for r in plan.agreement(design, result["ota"], past) if r["ota"] == "ota1"}
    assert not rows["tau_us"]["agrees"] and not rows["gm_us"]["agrees"]
    assert not rows["load_ff"]["agrees"] and rows["slew_ua"]["agrees"]


def test_command_writes_the_plan(tmp_path, capsys):
    code = cli.main(["plan", str(ROOT / "specs" / "motion_adc.toml"), "--out", str(tmp_path),
                     "--sizing", str(tmp_path / "none.json")])
    out = capsys.readouterr().out
    assert code == 0
    for title in ("Coefficients", "Capacitors", "Peak of each output", "OTA targets",
                  "Noise in the band", "Settling", "SQNR of the ideal loop",
                  "Small feedback capacitor"):
        assert title in out
    data = json.loads((tmp_path / "plan.json").read_text())
    assert data["generator"] == "tumsize plan"


def test_sampling_capacitor_just_inside_and_just_past_its_ktc_need():
    plan.make_plan(read_design(CASES / "spec_ktc_inside.toml"))
    with pytest.raises(plan.PlanError, match="kT/C"):
        plan.make_plan(read_design(CASES / "spec_ktc_past.toml"))
