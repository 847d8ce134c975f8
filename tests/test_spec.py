# ============================================================================
# test_spec.py  design inputs and limits
# ============================================================================
import pytest

from tumsize.spec import SpecError, limit, read_design

from conftest import CASES, ROOT


def test_shipped_design_reads():
    design = read_design(ROOT / "specs/motion_adc.toml")
    assert design.osr == 128 and design.fs_hz == 256e3
    ota1 = design.otas["ota1"]
    assert (ota1.ci_ff, ota1.cs_ff) == (800.0, 100.0)
    assert (design.otas["ota2"].ci_ff, design.otas["ota2"].cs_ff) == (400.0, 250.0)
    assert limit(design.limits, "ota_gain_db", "min") == 60


def test_comparator_targets_read():
    target = read_design(ROOT / "specs/motion_adc.toml").comparator
    assert (target.decision_ns, target.input_mv, target.offset_mv) == (100, 1, 20)
    assert target.idd_decided_na == 10


def test_limits_are_not_retyped():
    text = (ROOT / "specs/motion_adc.toml").read_text()
    for row in ("min =", "max =", "ota_gain_db", "sndr_db"):
        assert row not in text


@pytest.mark.parametrize("case, words", [
    ("spec_syntax.toml", "spec_syntax.toml"),
    ("spec_band.toml", "band_hz"),
    ("spec_text_number.toml", "must be a number"),
    ("spec_no_ota.toml", "missing [ota]"),
    ("spec_no_limits.toml", "no such file"),
    ("spec_comparator_text.toml", "offset_mv must be a number"),
    ("spec_switch_text.toml", "tau_max_ns must be a number"),
    ("spec_gap_too_long.toml", "leave no phase"),
])
def test_garbled_specs_fail(case, words):
    with pytest.raises(SpecError) as caught:
        read_design(CASES / case)
    assert words in str(caught.value)


def test_missing_file_fails():
    with pytest.raises(SpecError):
        read_design(CASES / "no_such_spec.toml")


def test_switch_and_clock_targets_read():
    design = read_design(ROOT / "specs/motion_adc.toml")
    assert design.switches.tau_max_ns == 22
    assert (design.clockgen.lead_ns, design.clockgen.gap_ns) == (5, 100)


def test_a_gap_just_inside_half_a_clock_reads():
    # 10 ns of lead and 1943 ns of gap against 1953.125 ns, 1945 ns fails
    assert read_design(CASES / "spec_gap_just_fits.toml").clockgen.gap_ns == 1943
