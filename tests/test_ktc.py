# ============================================================================
# test_ktc.py  kT/C sizing against .noise, and trrandom against its seed
# ============================================================================
import math
import re

import pytest

from tumsize import kit, ktc

TRRANDOM_DECK = """trrandom repeatability
.option seed={seed}
{source}
rload n 0 1meg
.tran 1u 64u
.control
set num_threads=1
run
print v(n)[4] v(n)[20] v(n)[40] v(n)[60]
quit
.endc
.end
"""


@pytest.mark.slow
@pytest.mark.parametrize("temp_c", [27.0, 85.0])
@pytest.mark.parametrize("capacitance", [100e-15, 50e-15])
def test_sizing_matches_noise_analysis(tmp_path, study, temp_c, capacitance):
    measured = ktc.switch_noise(tmp_path / "run", capacitance, temp_c)
    sized = ktc.sigma(capacitance, temp_c)
    study.append(f"kT/C at {temp_c:g} C, {capacitance * 1e15:g} fF: .noise of an on "
                 f"sg13_hv_nmos switch {measured * 1e6:.2f} uV rms, sizing {sized * 1e6:.2f} uV")
    assert measured == pytest.approx(sized, rel=0.03)


def test_sigma_by_hand():
    assert ktc.sigma(100e-15, 27.0) == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 1e-13))
    assert ktc.sigma(50e-15, 85.0) > ktc.sigma(100e-15, 85.0) > ktc.sigma(100e-15, 27.0)


@pytest.mark.parametrize("capacitance, temp_c", [(0.0, 27.0), (-1e-15, 27.0), (1e-13, -300.0)])
def test_garbled_sizing_inputs_fail(capacitance, temp_c):
    with pytest.raises(ktc.NoiseError):
        ktc.sigma(capacitance, temp_c)


def test_sources_hold_one_clock():
    text = ktc.sources(["s1p", "s1n"], 100e-15, 85.0, 1 / 256e3)
    lines = [line for line in text.splitlines() if line.startswith("vktc_")]
    assert len(lines) == 2
    assert "trrandom(2 3.90625e-06 0 " in lines[0]
    assert "trnoise" not in text
    value = float(re.search(r"trrandom\(2 \S+ 0 (\S+) 0\)", lines[0]).group(1))
    assert value == pytest.approx(ktc.sigma(100e-15, 85.0), rel=1e-5)


def test_sources_refuse_no_node():
    with pytest.raises(ktc.NoiseError):
        ktc.sources([], 100e-15, 27.0, 1e-6)


def trrandom_samples(tmp_path, seed, tag):
    run = kit.prepare_run_dir(tmp_path / tag)
    deck = run / "trrandom.sp"
    source = ktc.sources(["n"], 100e-15, 27.0, 4e-6).replace("n_ktc n", "n 0")
    deck.write_text(TRRANDOM_DECK.format(seed=seed, source=source))
    text = kit.run_ngspice(deck, run)
    values = re.findall(r"v\(n\)\[\d+\]\s*=\s*(\S+)", text)
    assert len(values) == 4, text[-500:]
    return [float(v) for v in values]


@pytest.mark.slow
def test_trrandom_repeats_with_its_seed(tmp_path, study):
    first = trrandom_samples(tmp_path, 7, "a")
    again = trrandom_samples(tmp_path, 7, "b")
    other = trrandom_samples(tmp_path, 8, "c")
    study.append(f"P1 trrandom, seed 7 twice: {first == again}; seed 8 differs: {first != other}")
    assert first == again
    assert first != other
    assert any(v != 0 for v in first)
