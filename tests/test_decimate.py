# ============================================================================
# test_decimate.py  sinc3 decimation and the first valid sample
# ============================================================================
import numpy as np
import pytest

from tumsize import decimate, loop

VDD = 3.3
MODEL = loop.from_units(50e-15, 2, 16, 4, 8, 1, noise=False)


def burst(level, clocks=decimate.BURST):
    """Bitstream of the loop from reset with a DC input of level times full scale."""
    return loop.simulate(MODEL, np.full(clocks, level * VDD)).bits[0]


def settled(level):
    """Decimated output of a long continuous run at the same DC input."""
    return float(decimate.outputs(burst(level, 4096))[-1])


@pytest.fixture(scope="module")
def reference():
    return settled(0.3)


def test_weights():
    taps = decimate.weights()
    assert taps.size == decimate.TAPS == 382
    assert taps.sum() == pytest.approx(1.0)


def test_clean_burst_is_valid_at_release(reference):
    assert decimate.first_valid_us(burst(0.3), reference) == 0.0


def test_forty_wrong_clocks_are_seen(reference):
    bits = burst(0.3)
    bits[:40] = -1
    assert decimate.first_valid_us(bits, reference) >= 500.0


@pytest.mark.xfail(strict=True, reason="listed miss: 15 wrong clocks move the first output by 0.25 "
                   "LSB, so the figure reads 0 us (design review R2)")
def test_fifteen_wrong_clocks_are_seen(reference):
    bits = burst(0.3)
    bits[:15] = -1
    assert decimate.first_valid_us(bits, reference) >= 500.0


def test_stuck_modulator_is_not_valid(reference):
    assert decimate.first_valid_us(np.ones(decimate.BURST), reference) >= 500.0


def test_wrong_value_is_not_valid(reference):
    assert decimate.first_valid_us(burst(0.1), reference) >= 500.0


def test_worst_burst_is_picked_in_either_order(reference):
    good, stuck = burst(0.3), np.ones(decimate.BURST)
    for order in ([good, stuck], [stuck, good]):
        assert decimate.worst_first_valid_us(order, reference) >= 500.0
    assert decimate.worst_first_valid_us([good, good], reference) == 0.0


# ----------------------------------------------------------------------------
# Inputs that must be refused
# ----------------------------------------------------------------------------
def test_short_burst_fails(reference):
    with pytest.raises(decimate.DecimateError, match="fewer than 510"):
        decimate.first_valid_us(burst(0.3, decimate.BURST - 1), reference)


def test_non_binary_values_fail(reference):
    bits = burst(0.3).astype(float)
    bits[3] = 0.5
    with pytest.raises(decimate.DecimateError, match="only -1 and"):
        decimate.first_valid_us(bits, reference)


def test_nan_fails(reference):
    bits = burst(0.3).astype(float)
    bits[3] = np.nan
    with pytest.raises(decimate.DecimateError, match="NaN"):
        decimate.first_valid_us(bits, reference)


@pytest.mark.parametrize("value", [np.nan, 1.0, -1.5])
def test_garbled_reference_fails(value):
    with pytest.raises(decimate.DecimateError, match="reference"):
        decimate.first_valid_us(burst(0.3), value)


def test_no_burst_fails(reference):
    with pytest.raises(decimate.DecimateError):
        decimate.worst_first_valid_us([], reference)
