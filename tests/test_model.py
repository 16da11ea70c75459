# ==============================================================================
# test_model.py    Known-answer tests of the converter's charge model
# ==============================================================================
import time

import numpy as np
import pytest

from weilo import linearity, model
from weilo.model import ModelError

UNIT  = 53e-15
FIXED = 2 * UNIT
LSB   = 2 * model.VREF / 1024
DC8   = np.array([64, 200, 341, 490, 533, 682, 823, 960])


def ideal_converter(**options):
    side = model.ideal_side(UNIT, FIXED)
    return model.Converter(side, side, **({"ktc": False} | options))


def heavy_converter(node, error_units, **options):
    sides = []
    for _ in range(2):
        side = model.ideal_side(UNIT, FIXED)
        side.caps[node] += error_units * UNIT
        sides.append(side)
    return model.Converter(*sides, **({"ktc": False} | options))


def differential(converter, vd, trim_msb=4, trim_msb1=4, seed=0):
    vd = np.asarray(vd, dtype=float)
    return model.convert(converter, model.COMMON_MODE + vd / 2, model.COMMON_MODE - vd / 2,
                         trim_msb, trim_msb1, np.random.default_rng(seed))


def ideal_codes(vd):
    return np.clip(np.floor(np.asarray(vd) / LSB) + 512, 0, 1023).astype(int)


# ------------------------------------------------------------------------------
# Ideal transfer
# ------------------------------------------------------------------------------
def test_ideal_transfer_exact():
    rng = np.random.default_rng(7)
    thresholds = np.arange(-511, 512) * LSB
    vd = np.concatenate((
        (DC8 - 511.5) * LSB,
        (np.arange(1024) - 511.5) * LSB,
        thresholds + 1e-6 * LSB,
        thresholds - 1e-6 * LSB,
        rng.uniform(-1.3, 1.3, 20000),
    ))
    assert np.array_equal(differential(ideal_converter(), vd), ideal_codes(vd))


def test_eight_dc_inputs():
    assert list(differential(ideal_converter(), (DC8 - 511.5) * LSB)) == list(DC8)


def test_common_mode_does_not_matter():
    vd = (DC8 - 511.5) * LSB
    codes = model.convert(ideal_converter(), 0.9 + vd / 2, 0.9 - vd / 2, 4, 4,
                          np.random.default_rng(0))
    assert list(codes) == list(DC8)


def test_shape_is_kept():
    vd = ((np.arange(6) * 100 + 50) - 511.5).reshape(2, 3) * LSB
    codes = differential(ideal_converter(), vd)
    assert codes.shape == (2, 3)
    assert codes.dtype.kind == "i"


# ------------------------------------------------------------------------------
# Gain units and fixed capacitance
# ------------------------------------------------------------------------------
def test_gain_units_left_out():
    # without gain units the steps are weighed against 514.375 Cu, not 512 Cu
    side = model.ideal_side(UNIT, FIXED, gain=0.0)
    codes = differential(model.Converter(side, side, ktc=False), (DC8 - 511.5) * LSB)
    assert list(codes - DC8) == [-2, -1, -1, 0, 0, 1, 1, 2]


def test_gain_units_without_disabled_trims():
    # gain units of Cfixed/2 leave out the 0.375 Cu of disabled trims, so the
    # threshold at 448 LSB moves to 448 x 512 / 512.375 = 447.67 LSB
    side = model.ideal_side(UNIT, FIXED, gain=FIXED / 2)
    converter = model.Converter(side, side, ktc=False)
    assert list(differential(converter, (DC8 - 511.5) * LSB)) == list(DC8)
    assert list(differential(converter, np.array([447.6, 447.8]) * LSB)) == [959, 960]
    assert list(differential(converter, np.array([-447.6, -447.8]) * LSB)) == [64, 63]


def test_unequal_gain_units_give_offset():
    # g8 - g7 of -0.5 Cu on both sides lifts every threshold by 0.5 LSB
    sides = []
    for _ in range(2):
        side = model.ideal_side(UNIT, FIXED)
        side.caps["g8"] -= 0.25 * UNIT
        side.caps["b8"] += 0.25 * UNIT
        side.caps["g7"] += 0.25 * UNIT
        side.caps["b7"] -= 0.25 * UNIT
        sides.append(side)
    converter = model.Converter(*sides, ktc=False)
    vd = np.array([0.45, 0.55, 10.45, 10.55]) * LSB
    assert list(differential(converter, vd)) == [511, 512, 521, 522]


# ------------------------------------------------------------------------------
# Trims, offset and noise
# ------------------------------------------------------------------------------
def ramp_dnl(converter, trim_msb, trim_msb1):
    return linearity.dnl(differential(converter, model.ramp_inputs(), trim_msb, trim_msb1))


@pytest.mark.parametrize("trim_msb, trim_msb1, at_256, at_512", [
    (4, 4, 0.0, 0.0),
    (6, 4, 0.0, 0.25),
    (4, 6, 0.25, -0.25),
    (1, 4, 0.0, -0.375),
    (4, 3, -0.125, 0.125),
])
def test_trim_codes_move_weights(trim_msb, trim_msb1, at_256, at_512):
    dnl = ramp_dnl(ideal_converter(), trim_msb, trim_msb1)
    assert dnl[256] == pytest.approx(at_256, abs=0.02)
    assert dnl[768] == pytest.approx(at_256, abs=0.02)
    assert dnl[512] == pytest.approx(at_512, abs=0.02)


@pytest.mark.parametrize("short_side", ["p", "n"])
def test_trims_follow_their_own_side(short_side):
    # a missing Cu/16 trim on one side halves that step, and a trim gated by
    # the other side's bit would reverse its sign
    sides = {"p": model.ideal_side(UNIT, FIXED), "n": model.ideal_side(UNIT, FIXED)}
    sides[short_side].caps["t8_0"] = 0.0
    dnl = ramp_dnl(model.Converter(sides["p"], sides["n"], ktc=False), 5, 4)
    assert dnl[512] == pytest.approx(0.0625, abs=0.02)


def test_offset_shifts_codes_up():
    converter = ideal_converter(offset=3 * LSB)
    vd = (np.array([100, 600]) - 511.5) * LSB
    assert list(differential(converter, vd)) == [103, 603]


def test_comparator_noise_at_msb_threshold():
    converter = ideal_converter(noise_rms=1e-3)
    codes = differential(converter, np.full(20000, 1e-3), seed=3)
    assert np.mean(codes >= 512) == pytest.approx(0.840, abs=0.01)


def test_ktc_noise():
    # Cu of 1.5 aF puts about 1 LSB rms of kT/C on each side at 27 C
    unit = 1.5e-18
    side = model.ideal_side(unit, 2 * unit)
    converter = model.Converter(side, side, temperature=27.0)
    codes = differential(converter, np.full(20000, 0.5 * LSB), seed=4)
    sigma = np.sqrt(2 * 1.380649e-23 * 300.15 / side.total) * side.total / (512 * unit) / LSB
    assert np.std(codes) == pytest.approx(np.sqrt(sigma ** 2 + 1 / 12), rel=0.03)


def test_seed_fixes_noise():
    converter = ideal_converter(noise_rms=1e-3, ktc=True)
    vd = np.linspace(-1, 1, 500)
    assert np.array_equal(differential(converter, vd, seed=9), differential(converter, vd, seed=9))
    assert not np.array_equal(differential(converter, vd, seed=9), differential(converter, vd, seed=10))


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("trim_msb, trim_msb1", [(8, 4), (4, -1), (4.0, 4), (True, 4)])
def test_bad_trim_code_fails(trim_msb, trim_msb1):
    with pytest.raises(ModelError):
        differential(ideal_converter(), [0.0], trim_msb, trim_msb1)


def test_non_finite_input_fails():
    with pytest.raises(ModelError):
        differential(ideal_converter(), [0.0, np.nan])


def test_capacitor_names_checked():
    caps = dict(model.ideal_side(UNIT, FIXED).caps)
    del caps["g7"]
    with pytest.raises(ModelError):
        model.Side(caps, FIXED)
    caps["gx"] = UNIT
    with pytest.raises(ModelError):
        model.Side(caps, FIXED)
    caps = dict(model.ideal_side(UNIT, FIXED).caps, b3=float("nan"))
    with pytest.raises(ModelError):
        model.Side(caps, FIXED)


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------
# ------------------------------------------------------------------------------
# Extra sampled charge and residual gain error
# ------------------------------------------------------------------------------
def with_side_change(fixed=0.0, gain=0.0, extra=()):
    sides = []
    for _ in range(2):
        side = model.ideal_side(UNIT, FIXED)
        side.fixed += fixed * UNIT
        for bit, node in (("b8", "g8"), ("b7", "g7")):
            side.caps[bit] -= gain * UNIT
            side.caps[node] += gain * UNIT
        side.extra = tuple(extra)
        sides.append(side)
    return model.Converter(*sides, ktc=False)


def test_residual_gain_error_ideal():
    assert abs(model.residual_gain_error(ideal_converter(), 4, 4)) < 1e-12


@pytest.mark.parametrize("change, expected", [
    ({"fixed": 0.5},                     -0.5 / 512),
    ({"gain": 0.25},                     +0.5 / 512),
    ({"extra": (0.5 * UNIT, 0.0)},       -0.5 / 512),
    ({"extra": (-0.5 * UNIT, 0.0)},      +0.5 / 512),
])
def test_residual_gain_error_known(change, expected):
    error = model.residual_gain_error(with_side_change(**change), 4, 4)
    assert error == pytest.approx(expected, rel=1e-6)


def test_extra_charge_even_part_leaves_gain():
    converter = with_side_change(extra=(3 * UNIT, 0.0, 0.0))
    assert abs(model.residual_gain_error(converter, 4, 4)) < 1e-12


def test_extra_charge_moves_codes():
    # 2 Cu of sampled charge a volt expands the input by 2/512, so code 960's
    # centre reads 448.5 x 514/512 = 450.25 LSB above mid-scale
    converter = with_side_change(extra=(2 * UNIT, 0.0))
    assert model.residual_gain_error(converter, 4, 4) == pytest.approx(-2 / 512, rel=1e-6)
    assert differential(converter, [(960 - 511.5) * LSB, (64 - 511.5) * LSB]).tolist() == [962, 62]


def test_characterise_ideal():
    result = model.characterise(ideal_converter(), seed=1)
    assert result.dnl_untrimmed == pytest.approx(0.0, abs=0.02)
    assert result.dnl_trimmed == pytest.approx(0.0, abs=0.02)
    assert (result.trim_msb, result.trim_msb1) == (4, 4)
    assert result.sndr_db == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.1)
    assert result.codes_untrimmed.size == result.ramp.size
    assert result.sine_codes.size == 8192


def test_characterise_trims_msb_error():
    converter = heavy_converter("b8", 0.2, noise_rms=0.33e-3, offset=2e-3, ktc=True)
    start = time.perf_counter()
    result = model.characterise(converter, seed=11)
    assert time.perf_counter() - start < 10
    assert (result.trim_msb, result.trim_msb1) == (1, 4)
    assert result.dnl_untrimmed > 0.25
    assert result.dnl_trimmed < result.dnl_untrimmed - 0.05
    assert result.sndr_db > 59


def test_characterise_repeats_with_seed():
    converter = heavy_converter("b7", 0.1, noise_rms=0.33e-3)
    first = model.characterise(converter, seed=5)
    second = model.characterise(converter, seed=5)
    assert first.dnl_trimmed == second.dnl_trimmed
    assert first.sndr_db == second.sndr_db
