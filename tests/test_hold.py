# ============================================================================
# test_hold.py  common-mode step response of the hold bench
# ============================================================================
import json
import math
import re

import pytest

from conftest import ROOT
from tumsize import hold

STEP_NS = 1.0
END_NS  = 1900.0
VCM     = 1.65
TAU_NS  = 40.0


def exponential(amplitude, tau_ns=TAU_NS):
    """Kick of the given size at the end of each kick pulse, decaying with tau."""
    def shape(moment_ns, start_ns, sense):
        age = moment_ns - start_ns - hold.KICK_S * 1e9
        return 0.0 if age < 0 else sense * amplitude * math.exp(-age / tau_ns)
    return shape


def ringing(amplitude, period_ns, tau_ns):
    """Damped cosine from the end of each kick pulse."""
    def shape(moment_ns, start_ns, sense):
        age = moment_ns - start_ns - hold.KICK_S * 1e9
        if age < 0:
            return 0.0
        return sense * amplitude * math.exp(-age / tau_ns) * math.cos(2 * math.pi * age / period_ns)
    return shape


def write_trace(path, shape1, shape2, error1=0.006, error2=0.006, end_ns=END_NS, garble=None):
    """ngspice wrdata file of both OTAs' common modes and their bias cells' VCM."""
    lines = ["time cm1 cm2 v(vcm1) v(vcm2)"]
    for index in range(round(end_ns / STEP_NS) + 1):
        moment = index * STEP_NS
        values = []
        for shape, error in ((shape1, error1), (shape2, error2)):
            value = VCM + error
            for start, sense, _ in hold.KICKS:
                value += shape(moment, start * 1e9, sense)
            values.append(value)
        lines.append(" ".join(repr(v) for v in [moment * 1e-9, *values, VCM, VCM]))
    if garble is not None:
        lines[garble] = lines[garble].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(tmp_path, *args, **kwargs):
    return hold.worst(hold.measure(write_trace(tmp_path / hold.TRACE, *args, **kwargs)))


# ----------------------------------------------------------------------------
# Against hand calculations
# ----------------------------------------------------------------------------
def test_exponential_settles_at_tau_times_log_of_amplitude_over_band(tmp_path):
    found = figures(tmp_path, exponential(0.05), exponential(0.02))
    # 20 ns of kick, then 40 ns * ln(50 mV / 10 mV)
    assert found["settle_ns"] == pytest.approx(20 + TAU_NS * math.log(5), abs=0.5)
    assert found["second_overshoot_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["cm_error_mv"] == pytest.approx(6.0, abs=0.01)


def test_second_overshoot_of_a_damped_cosine_is_one_period_down(tmp_path):
    period, tau = 100.0, 80.0
    found = figures(tmp_path, ringing(0.05, period, tau), exponential(0.02))
    # the cosine is back at its crest one period on, less a shift of its
    # peak by atan(period / (2 pi tau)) / (2 pi) of a period
    shift = math.atan(period / (2 * math.pi * tau)) / (2 * math.pi) * period
    peak = 50.0 * math.exp(-(period - shift) / tau) * math.cos(2 * math.pi * shift / period)
    assert found["second_overshoot_mv"] == pytest.approx(peak, rel=0.02)


def test_sense_of_the_kick_is_followed(tmp_path):
    """A kick down whose trace goes up first has its first swing as overshoot."""
    flipped = exponential(-0.05)
    found = hold.measure(write_trace(tmp_path / hold.TRACE, flipped, exponential(0.02)))
    assert found[0].second_mv == pytest.approx(0.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Just inside and just past each bound of the module
# ----------------------------------------------------------------------------
def test_kick_just_inside_the_band_has_settled_at_once(tmp_path):
    found = figures(tmp_path, exponential(0.0099), exponential(0.0099))
    assert found["settle_ns"] == 0.0


def test_kick_just_past_the_band_takes_time(tmp_path):
    found = figures(tmp_path, exponential(0.0101), exponential(0.0099))
    assert 20 < found["settle_ns"] < 22


def test_final_window_just_flat_and_just_not(tmp_path):
    def wobble(spread):
        def shape(moment_ns, start_ns, sense):
            end = 1100.0 if start_ns < 1000 else END_NS
            return spread if end - hold.FINAL_S * 1e9 + 50 <= moment_ns <= end else 0.0
        return shape
    flat = hold.measure(write_trace(tmp_path / hold.TRACE, wobble(0.00196), exponential(0.02)))
    assert all(item.flat for item in flat)
    rough = hold.measure(write_trace(tmp_path / hold.TRACE, wobble(0.0020), exponential(0.02)))
    assert not rough[0].flat
    assert rough[0].settle_ns == pytest.approx(800.0)


# ----------------------------------------------------------------------------
# Worst of both OTAs, in both orders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("slow_first", [True, False])
def test_slower_ota_sets_the_settling_either_way(tmp_path, slow_first):
    slow, fast = exponential(0.05, 60.0), exponential(0.05, 20.0)
    pair = (slow, fast) if slow_first else (fast, slow)
    found = figures(tmp_path, *pair)
    assert found["settle_ns"] == pytest.approx(20 + 60.0 * math.log(5), abs=0.5)


@pytest.mark.parametrize("errors", [(-0.008, 0.005), (0.005, -0.008)])
def test_larger_error_magnitude_wins_either_way(tmp_path, errors):
    found = figures(tmp_path, exponential(0.02), exponential(0.02), *errors)
    assert found["cm_error_mv"] == pytest.approx(8.0, abs=0.01)


@pytest.mark.parametrize("ringing_first", [True, False])
def test_ringing_ota_sets_the_overshoot_either_way(tmp_path, ringing_first):
    ring, calm = ringing(0.05, 100.0, 80.0), exponential(0.05)
    pair = (ring, calm) if ringing_first else (calm, ring)
    assert figures(tmp_path, *pair)["second_overshoot_mv"] > 10


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_missing_trace_fails(tmp_path, capsys):
    assert hold.main([str(tmp_path)]) == 1
    assert "no trace" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, capsys):
    write_trace(tmp_path / hold.TRACE, exponential(0.02), exponential(0.02), garble=40)
    assert hold.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_trace_that_ends_before_the_last_window_fails(tmp_path, capsys):
    write_trace(tmp_path / hold.TRACE, exponential(0.02), exponential(0.02), end_ns=1150.0)
    assert hold.main([str(tmp_path)]) == 1
    assert "before the last kick" in capsys.readouterr().err


def test_trace_without_a_column_fails(tmp_path, capsys):
    path = write_trace(tmp_path / hold.TRACE, exponential(0.02), exponential(0.02))
    path.write_text(path.read_text().replace("v(vcm2)", "v(other)", 1))
    assert hold.main([str(tmp_path)]) == 1
    assert "vcm2" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert hold.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_printed_figures(tmp_path, capsys):
    write_trace(tmp_path / hold.TRACE, exponential(0.05), exponential(0.02))
    assert hold.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in out if " = " in line] == \
        ["settle_ns", "second_overshoot_mv", "cm_error_mv"]
    assert sum(line.startswith("* ") for line in out) == 4


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
@pytest.mark.slow
def test_hold_loads_follow_the_sizing(sized_build):
    """Each copy holds the feedback capacitor and summing-node parasitic of its OTA."""
    records = json.loads((sized_build / "sizing.json").read_text())["ota"]
    text = (ROOT / "benches" / "hold.sp").read_text()
    values = dict(re.findall(r"\b(ci1|ci2|cp)=([0-9.]+)f", text))
    assert float(values["ci1"]) == records["ota1"]["load"]["ci_ff"]
    assert float(values["ci2"]) == records["ota2"]["load"]["ci_ff"]
    assert float(values["cp"]) == records["ota1"]["load"]["parasitic_ff"] \
        == records["ota2"]["load"]["parasitic_ff"]
