# ============================================================================
# test_predict.py  the prediction check against ngspice
# ============================================================================
import json
import subprocess
import sys

import pytest

from tumsize import predict
from tumsize.predict import PredictionError

from conftest import ROOT


def rows(*errors):
    """One gm row for each relative error, simulated value 10 uS."""
    return [("ota1", f"M{index}", "gm", 10e-6 * (1 + error), 10e-6)
            for index, error in enumerate(errors, start=1)]


# ----------------------------------------------------------------------------
# The 15 % bound, above and below
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("error", [0.149, -0.149])
def test_just_inside_passes(error):
    _, _, failed = predict.judge(rows(error))
    assert failed == []


@pytest.mark.parametrize("error", [0.151, -0.151])
def test_just_past_fails(error):
    _, _, failed = predict.judge(rows(error))
    assert [row[1] for row in failed] == ["M1"]


def test_error_is_taken_against_the_simulation():
    # 10 % above the simulated value is +10 %, not -9.1 %
    scored, _, _ = predict.judge([("ota1", "M1", "gds", 11e-9, 10e-9)])
    assert scored[0][5] == pytest.approx(0.10)


@pytest.mark.parametrize("order", [(0.02, -0.12, 0.05), (-0.12, 0.05, 0.02),
                                   (0.05, 0.02, -0.12)])
def test_worst_is_picked_in_any_order(order):
    _, worst, _ = predict.judge(rows(*order))
    assert worst[5] == pytest.approx(-0.12)


def test_no_rows_and_zero_simulation_fail():
    with pytest.raises(PredictionError):
        predict.judge([])
    with pytest.raises(PredictionError, match="zero"):
        predict.judge([("ota1", "M1", "gm", 1e-6, 0.0)])


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------
WANTED = ["@n.x1.xm1.nsg13_hv_pmos[gm]", "ugf"]


def test_values_are_read():
    text = "@n.x1.xm1.nsg13_hv_pmos[gm] = 1.691092e-05\nugf                 =  7.702684e+06\n"
    assert predict.read_values(text, WANTED) == {WANTED[0]: 1.691092e-05, "ugf": 7.702684e6}


def test_a_missing_value_fails():
    with pytest.raises(PredictionError, match="no value"):
        predict.read_values("ugf = 7.7e6\n", WANTED)


@pytest.mark.parametrize("line", ["@n.x1.xm1.nsg13_hv_pmos[gm] = garbled",
                                  "@n.x1.xm1.nsg13_hv_pmos[gm] = nan"])
def test_a_garbled_value_fails(line):
    with pytest.raises(PredictionError):
        predict.read_values(line + "\nugf = 7.7e6\n", WANTED)


def test_a_missing_netlist_fails(tmp_path):
    record = {"name": "ota1", "devices": [], "predicted": {"devices": {}}}
    with pytest.raises(PredictionError, match="no netlist"):
        predict.check_cell("ota1", record, "ota", tmp_path / "ota1.spice", tmp_path / "run",
                           {"name": "tt", "process": "tt", "temp": 27, "vdd": 3.3})


def test_a_missing_sizing_fails(tmp_path):
    with pytest.raises(PredictionError, match="sizing.json"):
        predict.check(tmp_path, tmp_path / "run")


def test_a_sizing_without_predictions_fails(tmp_path):
    (tmp_path / "sizing.json").write_text(json.dumps(
        {"ota": {"ota1": {"predicted": {"gm_us": 1.0}}}}))
    with pytest.raises(PredictionError, match="no device predictions"):
        predict.check(tmp_path, tmp_path / "run", limits=ROOT / "signoff" / "mod2.limits.toml")


# ----------------------------------------------------------------------------
# The sized cells of the build
# ----------------------------------------------------------------------------
@pytest.mark.slow
def test_sized_cells_hold_their_predictions(sized_build, study):
    proc = subprocess.run([sys.executable, "-m", "tumsize.cli", "predict", str(sized_build)],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)
    for line in proc.stdout.splitlines():
        if line.startswith(("worst", "prediction check", "FAIL")):
            study.append(f"prediction: {line}")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "prediction check:" in proc.stdout
