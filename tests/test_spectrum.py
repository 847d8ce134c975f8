# ============================================================================
# test_spectrum.py  SNDR measurement against hand calculations
# ============================================================================
import math

import numpy as np
import pytest

from tumsize import spectrum

N, BIN, OSR = 4096, 5, 128


def flat_noise(length, rms, seed=3):
    """Noise whose every FFT bin holds exactly the same power."""
    rng = np.random.default_rng(seed)
    phases = np.exp(2j * np.pi * rng.random(length // 2 + 1))
    phases[0] = phases[-1] = 0
    noise = np.fft.irfft(phases, n=length)
    return noise * rms / noise.std()


def sine(amplitude, signal_bin=BIN, length=N):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(length) / length)


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("length, signal_bin, osr", [(4096, 5, 128), (16384, 21, 128),
                                                     (16384, 101, 16)])
def test_sine_in_white_noise(length, signal_bin, osr):
    amplitude, rms = 0.5, 1e-3
    results = [spectrum.sndr(sine(amplitude, signal_bin, length) + flat_noise(length, rms, seed),
                             signal_bin, osr) for seed in range(20)]
    measured = -10 * math.log10(np.mean([10 ** (-r.sndr_db / 10) for r in results]))
    band_bins = length // (2 * osr) - spectrum.DC_BINS + 1
    noise_bins = band_bins - (2 * spectrum.SIGNAL_SPAN + 1)
    in_band_noise = rms ** 2 * noise_bins / (length / 2)
    expected = 10 * math.log10(amplitude ** 2 / 2 / in_band_noise)
    assert measured == pytest.approx(expected, abs=0.5)
    assert results[0].signal_dbfs == pytest.approx(20 * math.log10(amplitude), abs=0.05)


def test_distortion_tone_placed_by_hand():
    amplitude = 0.5
    third = amplitude * 10 ** (-70 / 20)
    record = sine(amplitude) + third * np.sin(2 * np.pi * 3 * BIN * np.arange(N) / N)
    record += flat_noise(N, 1e-7)
    result = spectrum.sndr(record, BIN, OSR)
    assert result.sndr_db == pytest.approx(70.0, abs=0.3)
    assert result.thd_db == pytest.approx(-70.0, abs=0.3)


# ----------------------------------------------------------------------------
# Limits of the inputs, just inside and just past
# ----------------------------------------------------------------------------
def test_signal_bin_at_the_band_edges():
    osr = 32
    band = N // (2 * osr)
    low, high = spectrum.DC_BINS + spectrum.SIGNAL_SPAN, band - spectrum.SIGNAL_SPAN
    for inside in (low, high):
        spectrum.sndr(sine(0.5, inside) + flat_noise(N, 1e-4), inside, osr)
    for outside in (low - 1, high + 1):
        with pytest.raises(spectrum.SpectrumError, match="inside the band"):
            spectrum.sndr(sine(0.5, outside) + flat_noise(N, 1e-4), outside, osr)


@pytest.mark.parametrize("length", [4095, 4097, 8192])
def test_wrong_length_fails(length):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(np.ones(length), BIN, OSR)


def test_length_mismatch_fails():
    with pytest.raises(spectrum.SpectrumError, match="not 16384"):
        spectrum.sndr(sine(0.5), BIN, OSR, length=16384)


def test_nan_fails():
    record = sine(0.5)
    record[100] = np.nan
    with pytest.raises(spectrum.SpectrumError, match="NaN"):
        spectrum.sndr(record, BIN, OSR)


def test_missing_tone_fails():
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.sndr(sine(0.5, 9) + flat_noise(N, 1e-4), BIN, OSR)


def test_fractional_bin_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(sine(0.5), 5.0, OSR)


def test_coherent_bin():
    assert spectrum.coherent_bin(312.5, 256e3, 4096) == 5
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.coherent_bin(313.0, 256e3, 4096)


def test_tone_slightly_off_its_bin_is_refused():
    record = 0.5 * np.sin(2 * np.pi * 5.02 * np.arange(N) / N) + flat_noise(N, 1e-5)
    with pytest.raises(spectrum.SpectrumError, match="side bins"):
        spectrum.sndr(record, BIN, OSR)


def test_tone_just_past_side_bin_match_is_refused():
    # 0.006 bin off: the side-bin amplitudes differ by 1.8 %, and 1 % with the
    # noise allowance (raised by the tone's own leakage) comes to 1.7 %
    record = 0.5 * np.sin(2 * np.pi * 5.006 * np.arange(N) / N) + flat_noise(N, 1e-7)
    with pytest.raises(spectrum.SpectrumError, match="side bins"):
        spectrum.sndr(record, BIN, OSR)


def test_tone_just_inside_side_bin_match_is_measured():
    # 0.005 bin off: the side-bin amplitudes differ by 1.5 %, just inside the
    # allowance; its leakage already holds the SNDR near 60 dB
    record = 0.5 * np.sin(2 * np.pi * 5.005 * np.arange(N) / N) + flat_noise(N, 1e-7)
    assert spectrum.sndr(record, BIN, OSR).sndr_db > 50


def test_small_coherent_tone_in_noise_is_measured():
    # -60 dBFS: noise moves the side bins by a few per cent, inside the noise allowance
    record = 1e-3 * sine(1.0) + flat_noise(N, 2e-5)
    assert spectrum.sndr(record, BIN, OSR).sndr_db > 20


# ----------------------------------------------------------------------------
# Records on file
# ----------------------------------------------------------------------------
def test_record_from_wrdata(tmp_path, capsys):
    path = tmp_path / "dout.txt"
    record = sine(0.5) + flat_noise(N, 1e-4)
    path.write_text("".join(f" {i * 3.9e-6:.6e}  {v:.9e}\n" for i, v in enumerate(record)))
    assert spectrum.main([str(path), str(BIN), str(OSR)]) == 0
    assert capsys.readouterr().out.startswith("sndr_db = ")


def test_garbled_record_fails(tmp_path, capsys):
    path = tmp_path / "dout.txt"
    path.write_text("0 1\n1 -1\n2 x\n")
    assert spectrum.main([str(path), str(BIN), str(OSR)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    assert spectrum.main([str(tmp_path / "none.txt"), str(BIN), str(OSR)]) == 1
    assert "no record" in capsys.readouterr().err


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# nothing\n")
    with pytest.raises(spectrum.SpectrumError, match="no samples"):
        spectrum.read_record(path)
