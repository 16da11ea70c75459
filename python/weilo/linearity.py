# ==============================================================================
# linearity.py    DNL by code density, SNDR and SFDR of a sine
# ==============================================================================
from math import gcd

import numpy as np

CODES                = 1024
MIN_POINTS_PER_CODE  = 16


class LinearityError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def check_codes(codes):
    """Codes as a 1-D int64 array; every entry must be an integer 0 to 1023."""
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise LinearityError("codes are not numbers") from None
    if values.ndim != 1 or values.size == 0:
        raise LinearityError(f"codes must be a non-empty 1-D series, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise LinearityError("a code is not finite")
    if np.any(values != np.round(values)):
        raise LinearityError("a code is not an integer")
    if values.min() < 0 or values.max() > CODES - 1:
        raise LinearityError(f"codes run from {values.min():g} to {values.max():g}, outside 0 to {CODES - 1}")
    return values.astype(np.int64)


def ramp_histogram(codes):
    """Hits of each code from a ramp that covers the whole range finely enough."""
    codes = check_codes(codes)
    if codes.size < MIN_POINTS_PER_CODE * CODES:
        raise LinearityError(f"{codes.size} ramp points, at least {MIN_POINTS_PER_CODE * CODES} needed")
    hits = np.bincount(codes, minlength=CODES)
    if hits[0] == 0 or hits[-1] == 0:
        raise LinearityError("the ramp does not reach both end codes")
    return hits


# ------------------------------------------------------------------------------
# Code density
# ------------------------------------------------------------------------------
def dnl(codes):
    """DNL in LSB of every code from a ramp; the two end codes read NaN."""
    hits = ramp_histogram(codes).astype(float)
    inner = hits[1:-1]
    result = np.full(CODES, np.nan)
    result[1:-1] = inner / inner.mean() - 1
    return result


def peak_dnl(codes):
    """Largest |DNL| over codes 1 to 1022."""
    return float(np.max(np.abs(dnl(codes)[1:-1])))


# ------------------------------------------------------------------------------
# Sine
# ------------------------------------------------------------------------------
def sine_figures(codes, cycles):
    """SNDR and SFDR in dB of a coherently sampled sine, rectangular window."""
    codes = check_codes(codes)
    samples = codes.size
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise LinearityError(f"cycles must be an integer, got {cycles!r}")
    if not 0 < cycles < samples / 2 or gcd(int(cycles), samples) != 1:
        raise LinearityError(f"{cycles} cycles in {samples} samples is not coherent")

    # one-sided power, DC excluded, Nyquist bin counted once
    spectrum = np.abs(np.fft.rfft(codes.astype(float))) ** 2
    spectrum[1:] *= 2
    if samples % 2 == 0:
        spectrum[-1] /= 2
    spectrum = spectrum[1:]

    signal = spectrum[cycles - 1]
    rest = np.delete(spectrum, cycles - 1)
    if signal <= 0 or signal <= rest.max():
        raise LinearityError(f"bin {cycles} is not the largest, so the sine is not at {cycles} cycles")
    sndr = 10 * np.log10(signal / rest.sum())
    sfdr = 10 * np.log10(signal / rest.max())
    return float(sndr), float(sfdr)
