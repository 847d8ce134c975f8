# ============================================================================
# decimate.py  sinc3 decimation and the first valid sample of a burst
# ============================================================================
import numpy as np

ORDER      = 3
DECIMATION = 128
TAPS       = ORDER * (DECIMATION - 1) + 1          # 382 clocks, 1.49 ms at 256 kHz
BITS       = 10
LSB        = 2.0 / 2 ** BITS                         # of the +-1 output range
BURST      = DECIMATION + TAPS                       # 510 clocks hold two outputs
NEVER_US   = 2 * DECIMATION / 256e3 * 1e6            # no valid output in the burst


class DecimateError(Exception):
    pass


def weights():
    box = np.ones(DECIMATION)
    taps = np.convolve(np.convolve(box, box), box)
    return taps / taps.sum()


def check_bits(bits, least=BURST):
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1:
        raise DecimateError("a burst must be one-dimensional")
    if not np.all(np.isfinite(bits)):
        raise DecimateError("the burst holds NaN or inf")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise DecimateError("a bitstream holds only -1 and +1")
    if bits.size < least:
        raise DecimateError(f"the burst holds {bits.size} clocks, fewer than {least}")
    return bits


def outputs(bits):
    """Decimated outputs of a burst, the filter reset at its first clock."""
    bits = check_bits(bits, TAPS)
    taps = weights()
    count = (bits.size - TAPS) // DECIMATION + 1
    return np.array([np.dot(taps, bits[k * DECIMATION:k * DECIMATION + TAPS])
                     for k in range(count)])


def first_valid_us(bits, reference, fs=256e3):
    """Start of the first window whose output is valid, in us after release.

    An output is valid when it lies within one LSB of the settled reference
    and, where a next output exists in the burst, within one LSB of it."""
    if not np.isfinite(reference) or abs(reference) >= 1:
        raise DecimateError(f"reference {reference} is not a settled output inside +-1")
    values = outputs(check_bits(bits))
    period_us = DECIMATION / fs * 1e6
    for index, value in enumerate(values):
        close = abs(value - reference) <= LSB
        steady = index + 1 >= len(values) or abs(value - values[index + 1]) <= LSB
        if close and steady:
            return index * period_us
    return max(NEVER_US, len(values) * period_us)


def worst_first_valid_us(bursts, reference, fs=256e3):
    """The latest first valid sample over several bursts."""
    if not bursts:
        raise DecimateError("no burst")
    return max(first_valid_us(bits, reference, fs) for bits in bursts)
