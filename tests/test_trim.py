# ==============================================================================
# test_trim.py    Known-answer tests of the production trim
# ==============================================================================
import numpy as np
import pytest

from weilo import linearity, model, trim
from weilo.trim import TrimError

UNIT  = 53e-15
FIXED = 2 * UNIT
LSB   = 2 * model.VREF / 1024


def ramp_codes(changes, points_per_code=64):
    """Codes of a fine ramp whose inner codes are wider by the given LSB."""
    widths = np.ones(1022)
    for code, change in changes.items():
        widths[code - 1] += change
    levels = np.concatenate(([0.0], np.cumsum(widths)))
    ramp = (np.arange(points_per_code * 1024) + 0.5) / points_per_code - 1
    return np.searchsorted(levels, ramp, side="right")


def balanced(changes):
    """Changes with their sum taken back at code 100, so the mean width stays 1 LSB."""
    return changes | {100: -sum(changes.values())}


def model_ramp(errors, trim_msb=4, trim_msb1=4):
    sides = []
    for _ in range(2):
        side = model.ideal_side(UNIT, FIXED)
        for node, units in errors.items():
            side.caps[node] += units * UNIT
        sides.append(side)
    converter = model.Converter(*sides, ktc=False)
    vd = model.ramp_inputs()
    return model.convert(converter, model.COMMON_MODE + vd / 2, model.COMMON_MODE - vd / 2,
                         trim_msb, trim_msb1, np.random.default_rng(0))


# ------------------------------------------------------------------------------
# Transition errors
# ------------------------------------------------------------------------------
def test_transition_errors_read_back():
    codes = ramp_codes(balanced({256: 0.25, 512: -0.375, 768: 0.125}))
    errors = trim.transition_errors(codes)
    assert errors[256] == pytest.approx(0.25, abs=1e-9)
    assert errors[512] == pytest.approx(-0.375, abs=1e-9)
    assert errors[768] == pytest.approx(0.125, abs=1e-9)


def test_transition_error_ignores_smear():
    # noise spreads a 0.375 LSB step over the two codes either side
    smeared = {510: 0.0625, 511: 0.0625, 512: 0.125, 513: 0.0625, 514: 0.0625}
    assert trim.transition_errors(ramp_codes(balanced(smeared)))[512] == pytest.approx(0.375, abs=1e-9)


def test_transition_error_ignores_gain():
    # 2 % wider codes around 512 are a gain, not a step
    widths = {code: 0.02 for code in range(490, 535)}
    assert trim.transition_errors(ramp_codes(balanced(widths)))[512] == pytest.approx(0.0, abs=0.02)


def test_msb_error_in_model():
    # b8 0.2 Cu heavy on both sides widens code 512 by 0.4 LSB
    codes = model_ramp({"b8": 0.2})
    assert linearity.dnl(codes)[512] == pytest.approx(0.4, abs=0.02)
    errors = trim.transition_errors(codes)
    assert errors[512] == pytest.approx(0.4, abs=0.02)
    assert errors[256] == pytest.approx(0.0, abs=0.02)
    assert errors[768] == pytest.approx(0.0, abs=0.02)


def test_msb1_error_in_model():
    # b7 0.15 Cu heavy widens codes 256 and 768 and narrows 512, by 0.3 LSB each
    errors = trim.transition_errors(model_ramp({"b7": 0.15}))
    assert errors[256] == pytest.approx(0.3, abs=0.02)
    assert errors[768] == pytest.approx(0.3, abs=0.02)
    assert errors[512] == pytest.approx(-0.3, abs=0.02)


# ------------------------------------------------------------------------------
# Choice of codes
# ------------------------------------------------------------------------------
def test_msb_error_trimmed():
    choice = trim.choose(model_ramp({"b8": 0.2}))
    assert (choice.trim_msb, choice.trim_msb1) == (1, 4)
    assert choice.predicted[512] == pytest.approx(0.025, abs=0.02)
    assert "beyond" not in choice.note

    trimmed = linearity.dnl(model_ramp({"b8": 0.2}, 1, 4))
    assert trimmed[512] == pytest.approx(0.025, abs=0.02)


def test_msb1_error_trimmed_with_coupling():
    # trim_msb1 2 leaves +0.05 LSB at 256 and 768, and -0.05 at 512 with trim_msb 4
    choice = trim.choose(model_ramp({"b7": 0.15}))
    assert (choice.trim_msb, choice.trim_msb1) == (4, 2)


@pytest.mark.parametrize("changes", [{256: 0.3125, 768: 0.125}, {256: 0.125, 768: 0.3125}])
def test_worst_of_unequal_transitions(changes):
    choice = trim.choose(ramp_codes(balanced(changes)))
    assert choice.trim_msb1 == 2
    assert choice.trim_msb == 2
    assert max(abs(value) for value in choice.predicted.values()) == pytest.approx(0.125, abs=1e-9)


def test_ramp_at_other_trim_codes():
    # a ramp taken at trim_msb 6 that shows 0.4 LSB at 512 wants 3.2 steps fewer
    choice = trim.choose(ramp_codes(balanced({512: 0.4})), ramp_msb=6, ramp_msb1=4)
    assert (choice.trim_msb, choice.trim_msb1) == (3, 4)


@pytest.mark.parametrize("units, end, shared", [(0.6, 0, 7), (-0.4, 7, 2)])
def test_msb_error_beyond_range(units, end, shared):
    # trim_msb1 then takes on part of the rest at 512, which it shares with 256 and 768
    choice = trim.choose(model_ramp({"b8": units}))
    assert choice.trim_msb == end
    assert choice.trim_msb1 == shared
    assert "trim_msb would need code" in choice.note
    assert "beyond 0 to 7" in choice.note


def test_msb1_error_beyond_range():
    choice = trim.choose(ramp_codes(balanced({256: 0.8, 768: 0.8})))
    assert choice.trim_msb1 == 0
    assert "trim_msb1 would need code" in choice.note


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("codes", [
    ramp_codes({}, points_per_code=15),
    [],
    np.append(ramp_codes({}), 1024),
    np.append(ramp_codes({}), -3),
    np.append(ramp_codes({}).astype(float), np.nan),
    np.append(ramp_codes({}), 511.5),
])
def test_bad_ramp_fails(codes):
    with pytest.raises(TrimError):
        trim.choose(codes)


@pytest.mark.parametrize("ramp_msb, ramp_msb1", [(8, 4), (4, -1), (4.5, 4)])
def test_bad_ramp_trim_code_fails(ramp_msb, ramp_msb1):
    with pytest.raises(TrimError):
        trim.choose(ramp_codes({}), ramp_msb, ramp_msb1)
