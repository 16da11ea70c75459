# ==============================================================================
# test_linearity.py    Known-answer tests of code density and sine figures
# ==============================================================================
import numpy as np
import pytest

from weilo import linearity
from weilo.linearity import LinearityError

POINTS_PER_CODE = 64


def ramp_codes(widths, points_per_code=POINTS_PER_CODE):
    """Codes of a fine ramp through a transfer whose inner codes have the given widths in LSB."""
    levels = np.concatenate(([0.0], np.cumsum(widths)))
    ramp = (np.arange(points_per_code * (len(widths) + 2)) + 0.5) / points_per_code - 1
    return np.searchsorted(levels, ramp, side="right")


def inner_widths(changes):
    widths = np.ones(1022)
    for code, change in changes.items():
        widths[code - 1] += change
    return widths


def sine_codes(cycles=41, samples=8192, amplitude=512 * 10 ** (-1 / 20), harmonics=None):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    wave = amplitude * np.sin(phase)
    for order, size in (harmonics or {}).items():
        wave += size * np.sin(order * phase)
    return np.clip(np.floor(wave) + 512, 0, 1023).astype(int)


# ------------------------------------------------------------------------------
# DNL
# ------------------------------------------------------------------------------
def test_ideal_ramp_has_no_dnl():
    dnl = linearity.dnl(ramp_codes(np.ones(1022)))
    assert np.isnan(dnl[0]) and np.isnan(dnl[-1])
    assert np.all(dnl[1:-1] == 0)
    assert linearity.peak_dnl(ramp_codes(np.ones(1022))) == 0


def test_known_pattern_read_back():
    codes = ramp_codes(inner_widths({300: 0.5, 700: -0.25, 701: -0.25}))
    dnl = linearity.dnl(codes)
    assert dnl[300] == pytest.approx(0.5, abs=1e-12)
    assert dnl[700] == pytest.approx(-0.25, abs=1e-12)
    assert dnl[701] == pytest.approx(-0.25, abs=1e-12)
    assert np.count_nonzero(dnl[1:-1]) == 3


def test_missing_code_reads_minus_one():
    dnl = linearity.dnl(ramp_codes(inner_widths({400: -1.0, 401: 1.0})))
    assert dnl[400] == pytest.approx(-1.0, abs=1e-12)
    assert dnl[401] == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("changes, peak", [
    ({300: 0.5, 700: -0.25, 701: -0.25}, 0.5),
    ({300: -0.5, 700: 0.25, 701: 0.25}, 0.5),
    ({300: 0.25, 301: 0.25, 700: -0.5}, 0.5),
    ({300: -0.25, 301: -0.25, 700: 0.5}, 0.5),
])
def test_peak_dnl_either_sign_and_order(changes, peak):
    assert linearity.peak_dnl(ramp_codes(inner_widths(changes))) == pytest.approx(peak, abs=1e-12)


def test_end_codes_do_not_count():
    codes = ramp_codes(np.ones(1022))
    codes = np.concatenate((codes, np.zeros(500, dtype=int), np.full(500, 1023)))
    assert linearity.peak_dnl(codes) == 0


@pytest.mark.parametrize("codes", [
    [],
    np.zeros((128, 128), dtype=int),
    ramp_codes(np.ones(1022), points_per_code=15),
    np.where(ramp_codes(np.ones(1022)) == 1023, 1022, ramp_codes(np.ones(1022))),
    np.where(ramp_codes(np.ones(1022)) == 0, 1, ramp_codes(np.ones(1022))),
    np.append(ramp_codes(np.ones(1022)), 1024),
    np.append(ramp_codes(np.ones(1022)), -1),
    np.append(ramp_codes(np.ones(1022)), 12.5),
    np.append(ramp_codes(np.ones(1022)).astype(float), np.nan),
    ["a"] * 20000,
])
def test_garbled_ramp_fails(codes):
    with pytest.raises(LinearityError):
        linearity.dnl(codes)


# ------------------------------------------------------------------------------
# Sine
# ------------------------------------------------------------------------------
def test_ideal_quantiser_sndr():
    sndr, sfdr = linearity.sine_figures(sine_codes(), 41)
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.1)
    assert sfdr > 75


@pytest.mark.parametrize("harmonics", [{3: 4.0, 5: 2.0}, {3: 2.0, 5: 4.0}])
def test_sfdr_picks_largest_spur(harmonics):
    amplitude = 400.0
    sndr, sfdr = linearity.sine_figures(sine_codes(amplitude=amplitude, harmonics=harmonics), 41)
    assert sfdr == pytest.approx(20 * np.log10(amplitude / 4.0), abs=0.1)
    distortion = np.sqrt(4.0 ** 2 + 2.0 ** 2)
    assert sndr == pytest.approx(20 * np.log10(amplitude / distortion), abs=0.3)


def test_nyquist_bin_counted_once():
    # a tone of 4 codes at Nyquist has half the power of a 4-code sine
    samples = np.arange(8192)
    wave = 400 * np.sin(2 * np.pi * 41 * samples / 8192) + 4 * (-1.0) ** samples
    codes = (np.floor(wave) + 512).astype(int)
    _, sfdr = linearity.sine_figures(codes, 41)
    assert sfdr == pytest.approx(20 * np.log10(400 / 4) - 10 * np.log10(2), abs=0.1)


@pytest.mark.parametrize("codes, cycles", [
    (sine_codes(), 40.5),
    (sine_codes(), 41.0),
    (sine_codes(), 0),
    (sine_codes(), 4096),
    (sine_codes(cycles=40), 40),
    (sine_codes()[:8000], 41),
    (np.full(8192, 512), 41),
    ([], 41),
    (np.append(sine_codes()[:-1], 1100), 41),
    (np.append(sine_codes()[:-1].astype(float), np.nan), 41),
])
def test_garbled_sine_fails(codes, cycles):
    with pytest.raises(LinearityError):
        linearity.sine_figures(codes, cycles)
