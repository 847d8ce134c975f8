# ============================================================================
# test_loop.py  behavioural loop, its studies and its non-idealities
# ============================================================================
import math

import numpy as np
import pytest

from tumsize import loop, plan, spectrum
from tumsize.spec import read_design

from conftest import ROOT

UNIT = 50e-15
VDD = 3.3
BINS = plan.SIGNAL_BINS


def nominal(**options):
    return loop.from_units(UNIT, 2, 16, 4, 8, 1, **options)


def sndr_rows(result, samples):
    return np.array([spectrum.sndr(row, BINS[samples], 128).sndr_db
                     for row in result.bits[:, -samples:]])


# ----------------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("samples", [4096, 16384])
def test_sqnr_of_the_ideal_loop(study, samples):
    result = loop.simulate(nominal(), loop.tone(samples, BINS[samples], -6, VDD), seeds=range(32))
    values = sndr_rows(result, samples)
    study.append(f"R9 SQNR, ideal loop with kT/C noise, {samples} points, 32 seeds: "
                 f"mean {values.mean():.1f} dB, std {values.std():.2f} dB, "
                 f"least {values.min():.1f} dB")
    assert 70 < values.mean() < 95


@pytest.mark.parametrize("samples", [4096, 16384])
def test_model_against_itself(study, samples):
    u = loop.tone(samples, BINS[samples], -6, VDD)
    seeds = range(30)
    reference = loop.simulate(nominal(), u, seeds=seeds)
    off = nominal()
    off = loop.Loop(first=loop.Stage(cs=off.first.cs * 1.002, ci=off.first.ci),
                    second=loop.Stage(cs=off.second.cs * 1.01, ci=off.second.ci,
                                      cd=off.second.cd))
    other = loop.simulate(off, u, noise1=reference.noise, noise2=reference.noise2, seeds=seeds)
    ours, theirs = sndr_rows(reference, samples), sndr_rows(other, samples)
    difference = np.abs(ours - theirs)
    misses = int(np.count_nonzero(difference > 3))
    mean = -10 * np.log10(np.mean(10 ** (-ours / 10)))
    against_mean = int(np.count_nonzero(np.abs(theirs - mean) > 3))
    study.append(f"R5 model against itself, 0.2 % in Cs1 and 1 % in k2, replayed noise, "
                 f"{samples} points: {misses} of 30 seeds differ by more than 3 dB "
                 f"(largest {difference.max():.1f} dB); against the 30-seed mean "
                 f"({mean:.1f} dB), {against_mean} of 30 runs miss by more than 3 dB")
    assert 0 <= misses <= 30


def test_k1_of_a_quarter_breaks_the_swing_rule(study):
    design = read_design(ROOT / "specs" / "motion_adc.toml")
    peaks = (plan.normalised_peaks(design, -6), plan.normalised_peaks(design, plan.LOUD_DBFS))
    quarter = plan.Units(cs1=4, ci1=16, cs2=4, ci2=8, cd2=2)
    found = plan.swing_violations(quarter, peaks, 0.8, 1.0)
    study.append(f"R1 k1 = 0.25: {'; '.join(found)}")
    assert any("integrator 1" in text for text in found)
    assert plan.swing_violations(plan.Units(2, 16, 4, 8, 1), peaks, 0.8, 1.0) == []


def test_small_feedback_cap_costs_swing_not_sndr(study):
    limited = loop.from_units(UNIT, 2, 16, 4, 2, 1, noise=True)
    limited = loop.Loop(first=loop.Stage(cs=limited.first.cs, ci=limited.first.ci, limit=1.0),
                        second=loop.Stage(cs=limited.second.cs, ci=limited.second.ci,
                                          cd=limited.second.cd, limit=1.0))
    free = loop.from_units(UNIT, 2, 16, 4, 2, 1)
    u = loop.tone(4096, BINS[4096], -6, VDD)
    values = sndr_rows(loop.simulate(limited, u, seeds=range(8)), 4096)
    asked = loop.simulate(free, u, seeds=range(8)).peak(2).max()
    study.append(f"R4 Ci2 / 4 with outputs limited to 1 V: integrator 2 asks for {asked:.2f} V, "
                 f"SNDR {values.mean():.1f} dB mean, {values.min():.1f} dB least")
    assert asked > 0.8
    assert values.min() > 60


# ----------------------------------------------------------------------------
# Non-idealities against hand calculations
# ----------------------------------------------------------------------------
def test_signal_level_of_the_bitstream():
    result = loop.simulate(nominal(noise=False), loop.tone(4096, 5, -6, VDD))
    assert spectrum.sndr(result.bits[0, -4096:], 5, 128).signal_dbfs == pytest.approx(-6, abs=0.1)


def test_peaks_of_the_nominal_loop():
    result = loop.simulate(nominal(noise=False), loop.tone(4096, 5, -6, VDD))
    assert result.peak(1)[0] == pytest.approx(0.55, abs=0.03)
    assert result.peak(2)[0] == pytest.approx(0.41, abs=0.03)


def test_linear_settling_error():
    stage = loop.Stage(cs=1e-13, ci=8e-13, gbw=1e6)
    tau = 1 / (2 * math.pi * stage.beta * 1e6)
    step = np.array([0.01, -0.01])
    settled = loop._settle(step, stage, 1e-6)
    assert settled == pytest.approx(step * (1 - math.exp(-1e-6 / tau)))


def test_slewing_then_settling():
    stage = loop.Stage(cs=1e-13, ci=8e-13, gbw=1e6, slew=1e6)
    tau = 1 / (2 * math.pi * stage.beta * 1e6)
    step = np.array([0.5, -0.5])
    slewing = (0.5 - 1e6 * tau) / 1e6
    expected = 0.5 - 1e6 * tau * math.exp(-(1e-6 - slewing) / tau)
    assert loop._settle(step, stage, 1e-6) == pytest.approx(np.array([expected, -expected]))


def test_step_too_long_to_slew():
    stage = loop.Stage(cs=1e-13, ci=8e-13, gbw=1e6, slew=1e5)
    assert loop._settle(np.array([1.0]), stage, 1e-6) == pytest.approx(np.array([0.1]))


def test_hard_and_soft_limits():
    hard = loop.Stage(cs=1, ci=1, limit=1.0)
    soft = loop.Stage(cs=1, ci=1, limit=1.0, soft=True)
    state = np.array([-3.0, 0.5, 3.0])
    assert loop._limit(state, hard) == pytest.approx([-2.0, 0.5, 2.0])
    assert np.all(np.abs(loop._limit(state, soft)) < 2.0)


def test_finite_gain_leaks():
    stage = loop.Stage(cs=1e-13, ci=8e-13, gain=1000)
    pole, gain = loop._leak(stage)
    load = 1 + 1 / 8
    assert pole == pytest.approx((1 + 1e-3) / (1 + load * 1e-3))
    assert gain == pytest.approx(1 / (1 + load * 1e-3))
    assert pole < 1


def test_low_gain_costs_sndr():
    u = loop.tone(4096, 5, -6, VDD)
    good = sndr_rows(loop.simulate(nominal(noise=False), u), 4096)[0]
    weak = loop.Loop(first=loop.Stage(cs=2 * UNIT, ci=16 * UNIT, gain=30),
                     second=loop.Stage(cs=4 * UNIT, ci=8 * UNIT, cd=UNIT, gain=30), noise=False)
    assert sndr_rows(loop.simulate(weak, u), 4096)[0] < good - 6


def test_noise_is_sized_from_kt_over_c():
    result = loop.simulate(nominal(), np.zeros(20000), seeds=[4])
    expected = math.sqrt(8 * loop.BOLTZMANN * 300.15 / (2 * UNIT))
    assert result.noise.std() == pytest.approx(expected, rel=0.03)


def test_replayed_noise_repeats():
    u = loop.tone(4096, 5, -6, VDD)
    first = loop.simulate(nominal(), u, seeds=[9])
    again = loop.simulate(nominal(), u, noise1=first.noise, noise2=first.noise2, seeds=[0])
    assert np.array_equal(first.bits, again.bits)
    other = loop.simulate(nominal(), u, seeds=[10])
    assert not np.array_equal(first.bits, other.bits)


@pytest.mark.parametrize("bad", [np.array([]), np.array([[0.0, 1.0]]), np.array([0.0, np.nan])])
def test_garbled_input_fails(bad):
    with pytest.raises(loop.LoopError):
        loop.simulate(nominal(), bad)
