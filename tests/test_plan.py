# ============================================================================
# test_plan.py  loop plan: coefficients, swing rule, budgets, agreement, faults
# ============================================================================
import json
import math
import time
from dataclasses import replace

import pytest

from tumsize import cli, plan
from tumsize.spec import SpecError, read_design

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
                  "Planted capacitor faults"):
        assert title in out
    data = json.loads((tmp_path / "plan.json").read_text())
    assert data["generator"] == "tumsize plan"


def test_sampling_capacitor_just_inside_and_just_past_its_ktc_need():
    plan.make_plan(read_design(CASES / "spec_ktc_inside.toml"))
    with pytest.raises(plan.PlanError, match="kT/C"):
        plan.make_plan(read_design(CASES / "spec_ktc_past.toml"))


# ----------------------------------------------------------------------------
# Planted capacitor faults
# ----------------------------------------------------------------------------
def test_plan_holds_both_planted_faults(shipped, study):
    _, result, _ = shipped
    faults = result["faults"]
    assert set(faults) == {"small_feedback_cap", "small_feedback_cap_swing"}
    assert faults["small_feedback_cap"]["capacitor_ff"] == pytest.approx(16 * 50 / 4)
    assert faults["small_feedback_cap_swing"]["capacitor_ff"] == pytest.approx(8 * 50 / 4)
    for name, fault in faults.items():
        reached = [fault["peaks_v"][f"integrator{stage}"]["reached"] for stage in (1, 2)]
        assert fault["differential_peak_v"] == pytest.approx(2 * max(reached))
        assert fault["sndr_min_db"] <= fault["sndr_mean_db"] <= fault["sndr_max_db"]
        peaks = ", ".join(f"{key} {p['asked']:.2f} V asked, {p['reached']:.2f} V reached"
                          for key, p in fault["peaks_v"].items())
        study.append(f"{name}: {peaks}; differential {fault['differential_peak_v']:.2f} V; "
                     f"SNDR {fault['sndr_mean_db']:.1f} dB mean, {fault['sndr_min_db']:.1f} dB "
                     f"least; past {fault['row']}: {fault['caught']}")


def test_smaller_ci1_is_placed_below_the_sndr_row(shipped):
    fault = shipped[1]["faults"]["small_feedback_cap"]
    assert (fault["row"], fault["bound"], fault["limit"]) == ("sndr_typ_db", "min", 60)
    assert fault["sndr_max_db"] < 60
    assert fault["caught"]


def test_smaller_ci2_is_placed_past_the_swing_row_only(shipped):
    fault = shipped[1]["faults"]["small_feedback_cap_swing"]
    assert (fault["row"], fault["bound"], fault["limit"]) == ("swing_v", "max", 1.6)
    assert fault["differential_peak_v"] > 1.6
    assert fault["caught"]
    assert fault["sndr_min_db"] > 60


@pytest.mark.parametrize("bound, value, inside, past", [
    ("min", 60.0, 60.01, 59.99),
    ("max", 1.6, 1.599, 1.601),
])
def test_caught_just_inside_and_just_past(bound, value, inside, past):
    assert not plan.past_limit(inside, bound, value)
    assert not plan.past_limit(value, bound, value)
    assert plan.past_limit(past, bound, value)


def test_unknown_bound_is_refused():
    with pytest.raises(SpecError):
        plan.past_limit(1.0, "typ", 1.0)


@pytest.mark.parametrize("name, row", [
    ("sndr_typ_db", None),
    ("sndr_typ_db", {"figure": "sndr.sndr_db"}),
    ("sndr_typ_db", {"figure": "sndr.sndr_db", "min": "sixty"}),
    ("sndr_typ_db", {"figure": "sndr.sndr_db", "min": math.nan}),
    ("swing_v", {"figure": "swing.swing_v", "max": True}),
    ("swing_v", "1.6"),
])
def test_garbled_or_missing_limits_row_is_refused(design, name, row):
    limits = dict(design.limits)
    if row is None:
        del limits[name]
    else:
        limits[name] = row
    with pytest.raises(SpecError):
        plan.make_plan(replace(design, limits=limits))
