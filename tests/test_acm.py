# ==============================================================================
# test_acm.py    Known-answer tests of the ACM sizing
# ==============================================================================
import numpy as np
import pytest

from weilo import acm
from weilo.measure import MeasureError

PHI_T = acm.thermal_voltage(27.0)


# ------------------------------------------------------------------------------
# Relations
# ------------------------------------------------------------------------------
def test_gm_over_id_at_i_f_8():
    n = 1.3
    assert n * PHI_T * acm.gm_over_id(8.0, n, PHI_T) == pytest.approx(0.5, rel=1e-12)


def test_gm_over_id_weak_and_strong_limits():
    assert acm.gm_over_id(1e-9, 1.0, 1.0) == pytest.approx(1.0, rel=1e-6)
    assert acm.gm_over_id(3.0, 1.0, 1.0) == pytest.approx(2.0 / 3.0, rel=1e-12)


def test_peak_of_figure_of_merit_at_8():
    assert acm.best_inversion() == pytest.approx(8.0, rel=1e-3)
    assert acm.figure_of_merit(8.0) > acm.figure_of_merit(4.0)
    assert acm.figure_of_merit(8.0) > acm.figure_of_merit(16.0)


# ------------------------------------------------------------------------------
# Fits on synthetic data made with the model's own equations
# ------------------------------------------------------------------------------
def synthetic_gate_sweep(n, specific, vt0=0.6):
    i_f = np.logspace(-5, 2.5, 3000)
    return acm.gate_voltage(i_f, n, vt0, PHI_T), specific * i_f


def test_fit_recovers_slope_factor_and_mobility():
    n, mobility, cox = 1.37, 0.045, 8.3e-3
    sheet = acm.specific_current_per_square(mobility, n, cox, PHI_T)
    vg, drain = synthetic_gate_sweep(n, 10 * sheet)
    fit_n, fit_specific = acm.fit_slope_and_specific_current(vg, drain, PHI_T)
    assert fit_n == pytest.approx(n, rel=2e-3)
    fit_mobility = 2 * (fit_specific / 10) / (cox * fit_n * PHI_T ** 2)
    assert fit_mobility == pytest.approx(mobility, rel=1e-2)


def test_fit_early_voltage_affine_in_length():
    vds = np.linspace(0, 1.8, 361)
    lengths = [0.5, 0.35, 0.7]
    early = []
    for length in lengths:
        volts = 2.0 + 12.0 * length
        drain = 2e-6 * (1 + vds / volts)
        early.append(acm.early_voltage(vds, drain))
    assert early[0] == pytest.approx(8.0, rel=1e-3)
    intercept, slope = acm.fit_early_affine(lengths, early)
    assert intercept == pytest.approx(2.0, rel=1e-3)
    assert slope == pytest.approx(12.0, rel=1e-3)
    assert acm.early_at(0.5, intercept, slope) == pytest.approx(8.0, rel=1e-3)


def test_bracketing_lengths_describe_the_pair():
    # a saturating V_A(L) shaped like the kit's: 8.2, 14.1 and 15.9 V at 0.5, 1 and 2 um
    def early(length):
        return 16.0 * (1 - np.exp(-(length - 0.25) / 0.35))

    lengths = np.array(acm.SWEEP_LENGTHS_UM)
    intercept, slope = acm.fit_early_affine(lengths, early(lengths))
    pair = early(acm.L_MAX_UM)
    assert acm.early_at(acm.L_MAX_UM, intercept, slope) == pytest.approx(pair, rel=0.1)

    wide = np.array([0.5, 1.0, 2.0])
    through_origin = np.dot(wide, early(wide)) / np.dot(wide, wide) * acm.L_MAX_UM
    assert through_origin < 0.7 * pair


def test_predicted_gain_known_answer():
    n, mobility, cox = 1.4, 0.05, 8.3e-3
    sheet = acm.specific_current_per_square(mobility, n, cox, PHI_T)
    drain = 8 * sheet * 2.0
    gain = acm.predicted_gain(n, mobility, 10.0, cox, PHI_T, 1.0, 0.5, drain, 100e3)
    gm = 0.5 / (n * PHI_T) * drain
    ro = 10.0 / drain
    assert gain == pytest.approx(gm * 100e3 * ro / (100e3 + ro), rel=1e-9)
    assert acm.predicted_gain(n, mobility, 10.0, cox, PHI_T, 1.0, 0.5, drain, 50e3) < gain


def test_size_pair_gives_target_gm_and_gain():
    sizes = acm.size_pair(1.4, 0.05, 10.0, 8.3e-3, PHI_T)
    assert sizes["gm_us"] == pytest.approx(0.5 / (1.4 * PHI_T) * 6.7, rel=1e-9)
    load = sizes["load_kohm"] * 1e3
    ro = sizes["ro_kohm"] * 1e3
    parallel = load * ro / (load + ro)
    assert sizes["gm_us"] * 1e-6 * parallel == pytest.approx(8.0, rel=1e-9)


# ------------------------------------------------------------------------------
# Bad sweep data
# ------------------------------------------------------------------------------
def test_missing_sweep_raises():
    with pytest.raises(MeasureError):
        acm.fit_slope_and_specific_current([], [], PHI_T)


def test_garbled_sweep_raises():
    vg, drain = synthetic_gate_sweep(1.4, 2e-6)
    drain[100] = np.nan
    with pytest.raises(MeasureError):
        acm.fit_slope_and_specific_current(vg, drain, PHI_T)
    with pytest.raises(MeasureError):
        acm.fit_slope_and_specific_current(vg[::-1], drain[::-1], PHI_T)


def test_garbled_drain_sweep_raises():
    vds = np.linspace(0, 1.8, 100)
    with pytest.raises(MeasureError):
        acm.early_voltage(vds, -np.ones_like(vds))
    with pytest.raises(MeasureError):
        acm.early_voltage(vds[:5], np.ones(5))
    with pytest.raises(MeasureError):
        acm.fit_early_affine([1.0], [5.0])
    with pytest.raises(MeasureError):
        acm.fit_early_affine([1.0, 1.0], [5.0, 6.0])
    with pytest.raises(MeasureError):
        acm.early_at(0.5, -10.0, 1.0)
