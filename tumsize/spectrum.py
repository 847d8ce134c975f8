# ============================================================================
# spectrum.py  in-band SNDR of a coherent record
# ============================================================================
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LENGTHS     = (4096, 16384)
DC_BINS     = 2            # DC and the Hann leakage beside it
SIGNAL_SPAN = 1            # Hann main lobe of a coherent tone
HARMONICS   = 9
SIDE_MATCH  = 0.01         # Hann side bins of a coherent tone, amplitude
SIDE_NOISE  = 6.0          # noise allowance on them, in noise rms of one bin


class SpectrumError(Exception):
    pass


@dataclass
class Sndr:
    sndr_db: float
    snr_db: float
    thd_db: float
    signal_dbfs: float
    band_bins: int


def _fold(frequency_bin, length):
    alias = frequency_bin % length
    return min(alias, length - alias)


def coherent_bin(frequency, fs, length):
    """FFT bin of a tone, refused unless the record holds a whole number of periods."""
    if not (frequency > 0 and fs > 0):
        raise SpectrumError("frequencies must be positive")
    exact = frequency * length / fs
    whole = round(exact)
    if whole < 1 or abs(exact - whole) > 1e-6:
        raise SpectrumError(f"{frequency} Hz is bin {exact:.4f} of {length} points at {fs} Hz, "
                            f"not a whole bin; the record is not coherent")
    return int(whole)


def sndr(samples, signal_bin, osr, full_scale=1.0, length=None):
    """SNDR of the last `length` samples in the band fs / (2 osr), Hann window."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1:
        raise SpectrumError("the record must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds NaN or inf")
    if length is None:
        length = values.size
    if length not in LENGTHS:
        raise SpectrumError(f"{length} points; the measurement takes {LENGTHS}")
    if values.size != length:
        raise SpectrumError(f"the record has {values.size} samples, not {length}")
    band = length // (2 * osr)
    if not isinstance(signal_bin, (int, np.integer)) or not (DC_BINS + SIGNAL_SPAN <= signal_bin
                                                             <= band - SIGNAL_SPAN):
        raise SpectrumError(f"signal bin {signal_bin} is not a whole bin inside the band "
                            f"({DC_BINS + SIGNAL_SPAN} to {band - SIGNAL_SPAN})")

    window = np.hanning(length + 1)[:length]
    power = np.abs(np.fft.rfft(values * window)) ** 2
    power[1:] *= 2
    norm = length * np.sum(window ** 2)

    peak = DC_BINS + int(np.argmax(power[DC_BINS:band + 1]))
    if abs(peak - signal_bin) > 1:
        raise SpectrumError(f"the largest in-band tone is at bin {peak}, not {signal_bin}; "
                            f"the record is not coherent with the given bin")

    in_band = np.zeros(power.size, dtype=bool)
    in_band[DC_BINS:band + 1] = True
    signal = np.zeros(power.size, dtype=bool)
    signal[signal_bin - SIGNAL_SPAN:signal_bin + SIGNAL_SPAN + 1] = True
    harmonic = np.zeros(power.size, dtype=bool)
    for order in range(2, HARMONICS + 1):
        centre = _fold(order * signal_bin, length)
        low, high = max(centre - SIGNAL_SPAN, 0), centre + SIGNAL_SPAN + 1
        harmonic[low:high] = True
    harmonic &= in_band & ~signal

    p_signal = power[signal].sum()
    p_noise_distortion = power[in_band & ~signal].sum()
    p_harmonics = power[harmonic].sum()
    p_noise = power[in_band & ~signal & ~harmonic].sum()
    if p_noise_distortion <= 0 or p_signal <= 0:
        raise SpectrumError("no noise or no signal in the band")
    quiet = np.count_nonzero(in_band & ~signal & ~harmonic)
    if quiet == 0 or p_noise <= 0:
        raise SpectrumError("no in-band bin is free of the tone and its harmonics")
    noise_per_bin = p_noise / quiet
    _check_side_bins(power, signal_bin, noise_per_bin)
    p_noise_total = noise_per_bin * np.count_nonzero(in_band & ~signal)
    thd = p_harmonics - noise_per_bin * np.count_nonzero(harmonic)
    return Sndr(
        sndr_db=10 * math.log10(p_signal / p_noise_distortion),
        snr_db=10 * math.log10(p_signal / p_noise_total),
        thd_db=10 * math.log10(max(thd, 1e-30) / p_signal),
        signal_dbfs=10 * math.log10(p_signal / norm / (full_scale ** 2 / 2)),
        band_bins=int(np.count_nonzero(in_band)))


def _check_side_bins(power, signal_bin, noise_per_bin):
    """Refuse a tone off its bin: Hann puts equal halves on both sides of a whole bin."""
    low, high = math.sqrt(power[signal_bin - 1]), math.sqrt(power[signal_bin + 1])
    allowed = SIDE_MATCH * max(low, high) + SIDE_NOISE * math.sqrt(noise_per_bin)
    if abs(low - high) > allowed:
        raise SpectrumError(f"the Hann side bins of the tone differ by "
                            f"{abs(low - high) / max(low, high) * 100:.1f} %, more than "
                            f"{allowed / max(low, high) * 100:.1f} %; the tone is not on "
                            f"bin {signal_bin}")


# ----------------------------------------------------------------------------
# Records on file
# ----------------------------------------------------------------------------
def read_record(path):
    """Last numeric column of a text file (ngspice wrdata or one value a line)."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"no record {path}")
    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("#", "*")):
            continue
        try:
            values.append(float(words[-1]))
        except ValueError as err:
            raise SpectrumError(f"{path}:{number}: cannot read {line.strip()!r}") from err
    if not values:
        raise SpectrumError(f"{path} holds no samples")
    return np.array(values)


def main(argv=None):
    """Print sndr_db of a record: PATH SIGNAL_BIN OSR [LENGTH]."""
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) not in (3, 4):
        print("usage: python -m tumsize.spectrum RECORD SIGNAL_BIN OSR [LENGTH]", file=sys.stderr)
        return 2
    try:
        record = read_record(argv[0])
        length = int(argv[3]) if len(argv) == 4 else record.size
        result = sndr(record[-length:], int(argv[1]), int(argv[2]), length=length)
    except (SpectrumError, ValueError) as err:
        print(f"sndr: error: {err}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
