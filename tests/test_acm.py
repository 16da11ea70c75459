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


def test_fit_early_voltage_per_length():
    vds = np.linspace(0, 1.8, 361)
    lengths = [0.5, 1.0, 2.0]
    early = []
    for length in lengths:
        drain = 2e-6 * (1 + vds / (9.0 * length))
        early.append(acm.early_voltage(vds, drain))
    assert early[0] == pytest.approx(4.5, rel=1e-3)
    assert acm.fit_early_per_length(lengths, early) == pytest.approx(9.0, rel=1e-3)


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
        acm.fit_early_per_length([1.0], [5.0])
