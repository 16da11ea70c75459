# ==============================================================================
# test_measure.py    Known-answer tests of the waveform measurements
# ==============================================================================
import numpy as np
import pytest

from weilo import measure
from weilo.measure import MeasureError


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------
def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1 3 4\n 2 5 6\n")
    columns = measure.read_wrdata(path, ["time", "v(b)"])
    assert list(columns["v(b)"]) == [2, 4, 6]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["time"])


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a)\n 0 1\n 1 nan?\n 2 3\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["time", "v(a)"])


def test_read_wrdata_missing_column(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a)\n 0 1\n 1 2\n 2 3\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["time", "v(b)"])


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def test_settle_time_exponential():
    t = np.linspace(0, 20e-6, 20001)
    y = 13.4e-6 * (1 - np.exp(-np.clip(t - 2e-6, 0, None) / 1e-6))
    # 5 % band reached at 2 us + 3.0 tau, counted from 2 us
    assert measure.settle_time(t, y, 13.4e-6, 2e-6) == pytest.approx(3.0e-6, rel=2e-3)


def test_settle_time_before_origin_is_zero():
    t = np.linspace(0, 10e-6, 1001)
    y = np.where(t < 1e-6, 0.0, 1.0)
    assert measure.settle_time(t, y, 1.0, 5e-6) == 0.0


def test_settle_time_never_settles():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.full_like(t, 1e-9), 13.4e-6, 0.0)


def test_settle_time_overshoot_counts():
    t = np.linspace(0, 10e-6, 10001)
    y = np.where(t < 4e-6, 1.2, 1.0)
    assert measure.settle_time(t, y, 1.0, 1e-6) == pytest.approx(3e-6, abs=2e-9)


# ------------------------------------------------------------------------------
# Crossings and decision time
# ------------------------------------------------------------------------------
def test_crossing_time_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossing_time(t, y, 0.5, True) == pytest.approx(0.5)
    assert measure.crossing_time(t, y, 0.5, False) == pytest.approx(1.5)
    assert measure.crossing_time(t, y, 0.5, True, after=1.0) == pytest.approx(2.5)


def test_crossings_every_edge():
    t = np.linspace(0.0, 4.0, 9)
    y = np.array([0, 1, 0, 1, 0, 1, 0, 1, 0], dtype=float)
    assert measure.crossings(t, y, 0.25, True) == pytest.approx([0.125, 1.125, 2.125, 3.125])
    assert measure.crossings(t, y, 0.25, False) == pytest.approx([0.875, 1.875, 2.875, 3.875])
    assert measure.crossings(t, np.zeros(9), 0.25, True).size == 0


def test_crossings_garbled_fails():
    t = np.linspace(0.0, 1.0, 3)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, np.array([0.0, np.nan, 1.0]), 0.5, True)


def test_crossing_time_none():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.crossing_time(t, np.zeros(3), 0.5, True)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def test_mean_power_square_wave():
    t = np.linspace(0, 4e-6, 4001)
    i = np.where((t % 2e-6) < 1e-6, 20e-6, 0.0)
    v = np.full_like(t, 1.8)
    assert measure.mean_power(t, v, i, 0.0, 4e-6) == pytest.approx(18e-6, rel=2e-3)
    assert measure.mean_power(t, v, i, 0.0, 1e-6) == pytest.approx(36e-6, rel=2e-3)


def test_mean_power_window_outside():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.mean_power(t, t, t, 0.0, 2e-6)


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------
def _bits_of(codes, t, slot):
    bits = []
    for position in range(3, -1, -1):
        level = np.zeros_like(t)
        for index, code in enumerate(codes):
            inside = (t >= index * slot) & (t < (index + 1) * slot)
            level[inside] = 1.8 * ((code >> position) & 1)
        bits.append(level)
    return bits


def test_sample_codes_msb_first():
    t = np.linspace(0, 3e-6, 3001)
    slot = 1e-6
    strobe = np.where((t % slot > 0.4e-6) & (t % slot < 0.6e-6), 1.8, 0.0)
    codes = measure.sample_codes(t, strobe, _bits_of([9, 6, 1], t, slot), 0.9)
    assert codes == [9, 6, 1]


def test_sample_codes_no_bits():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.sample_codes(t, t, [], 0.5)


def test_max_code_error_both_orders():
    assert measure.max_code_error([64, 203], [64, 200]) == 3
    assert measure.max_code_error([61, 200], [64, 200]) == 3
    assert measure.max_code_error([64, 200], [64, 200]) == 0


def test_max_code_error_count_mismatch():
    with pytest.raises(MeasureError):
        measure.max_code_error([64], [64, 200])


# ------------------------------------------------------------------------------
# Noise, switch, worst
# ------------------------------------------------------------------------------
def test_integrate_psd_white():
    f = np.linspace(0, 1e6, 1001)
    psd = np.full_like(f, 4e-16)
    assert measure.integrate_psd(f, psd) == pytest.approx(2e-5, rel=1e-6)


def test_integrate_psd_negative():
    f = np.linspace(0, 1.0, 3)
    with pytest.raises(MeasureError):
        measure.integrate_psd(f, np.array([1.0, -1.0, 1.0]))


def test_ron():
    assert measure.ron(0.1, 100e-6) == pytest.approx(1000.0)
    assert measure.ron(-0.1, -50e-6) == pytest.approx(2000.0)
    with pytest.raises(MeasureError):
        measure.ron(0.1, 0.0)


def test_worst_both_orders():
    assert measure.worst([1.0, 3.0]) == 3.0
    assert measure.worst([3.0, 1.0]) == 3.0
    assert measure.worst([1.0, 3.0], larger_is_worse=False) == 1.0
    assert measure.worst([3.0, 1.0], larger_is_worse=False) == 1.0
    with pytest.raises(MeasureError):
        measure.worst([])
