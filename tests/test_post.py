# ==============================================================================
# test_post.py    Known-answer tests of the dc8 and power post scripts
# ==============================================================================
import numpy as np
import pytest

from weilo import post_dc8, post_power
from weilo.measure import MeasureError


# ------------------------------------------------------------------------------
# dc8
# ------------------------------------------------------------------------------
def _write_codes(path, codes, vdd=1.8):
    slot = 1e-6
    t = np.linspace(0, len(codes) * slot, len(codes) * 200 + 1)
    valid = np.where((t % slot > 0.5 * slot) & (t % slot < 0.7 * slot), vdd, 0.0)
    columns = [t, valid]
    for position in range(9, -1, -1):
        level = np.zeros_like(t)
        for index, code in enumerate(codes):
            level[(t >= index * slot) & (t < (index + 1) * slot)] = vdd * ((code >> position) & 1)
        columns.append(level)
    header = "time v(valid) " + " ".join(f"v(d{bit})" for bit in range(9, -1, -1))
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def test_dc8_exact(tmp_path):
    _write_codes(tmp_path / "dc8.txt", [5] + post_dc8.EXPECTED)
    codes, error = post_dc8.dc8_figures(tmp_path / "dc8.txt", 1.8)
    assert codes == post_dc8.EXPECTED and error == 0


def test_dc8_error_both_signs(tmp_path):
    high = list(post_dc8.EXPECTED)
    high[7] = 963
    _write_codes(tmp_path / "dc8.txt", [0] + high)
    assert post_dc8.dc8_figures(tmp_path / "dc8.txt", 1.8)[1] == 3
    low = list(post_dc8.EXPECTED)
    low[0] = 61
    _write_codes(tmp_path / "dc8.txt", [0] + low)
    assert post_dc8.dc8_figures(tmp_path / "dc8.txt", 1.8)[1] == 3


def test_dc8_discards_first(tmp_path):
    # a wrong first conversion is ignored, a wrong last one is not
    _write_codes(tmp_path / "dc8.txt", [1023] + post_dc8.EXPECTED)
    assert post_dc8.dc8_figures(tmp_path / "dc8.txt", 1.8)[1] == 0


def test_dc8_missing_conversion(tmp_path):
    _write_codes(tmp_path / "dc8.txt", post_dc8.EXPECTED)
    with pytest.raises(MeasureError):
        post_dc8.dc8_figures(tmp_path / "dc8.txt", 1.8)


def test_dc8_garbled(tmp_path):
    (tmp_path / "dc8.txt").write_text("time v(valid)\n0 x\n")
    with pytest.raises(MeasureError):
        post_dc8.dc8_figures(tmp_path / "dc8.txt", 1.8)


# ------------------------------------------------------------------------------
# power
# ------------------------------------------------------------------------------
def power_record(path, t, supply, ref, clk, samp):
    data = np.column_stack([t, np.full_like(t, 1.8), supply, np.full_like(t, 1.2), ref,
                            np.full_like(t, 1.8), clk, samp])
    np.savetxt(path, data, comments="",
               header="time v(vdd) i(vdd) v(vrs) i(vrefs) v(cks) i(vclk) v(xadc.samp)")


def samp_pulses(t, first, period):
    # high for the first sixth of each conversion from first on
    return np.where((t >= first) & ((t - first) % period < period / 6), 1.8, 0.0)


def test_power_known_currents(tmp_path):
    t = np.linspace(0, 25e-6, 25001)
    supply = np.full_like(t, -20e-6)
    # reference pulses of 10 uA half the time, clock 1 uA
    ref = np.where((t % 1e-6) < 0.5e-6, -10e-6, 0.0)
    clk = np.full_like(t, -1e-6)
    power_record(tmp_path / "power.txt", t, supply, ref, clk, samp_pulses(t, 1.0e-6, 5e-6))
    figures = post_power.power_figures(tmp_path / "power.txt")
    assert figures["supply_uw"] == pytest.approx(36.0, rel=1e-3)
    assert figures["ref_uw"] == pytest.approx(6.0, rel=2e-2)
    assert figures["clk_uw"] == pytest.approx(1.8, rel=1e-3)
    assert figures["total_uw"] == pytest.approx(43.8, rel=5e-3)


def test_power_window_from_samp(tmp_path):
    # 30 uA only inside the second to fifth conversions, none before or after
    t = np.linspace(0, 30e-6, 30001)
    supply = np.where((t >= 6e-6) & (t < 21e-6), -30e-6, 0.0)
    zero = np.zeros_like(t)
    power_record(tmp_path / "power.txt", t, supply, zero, zero, samp_pulses(t, 1.0e-6, 5e-6))
    assert post_power.power_figures(tmp_path / "power.txt")["supply_uw"] == pytest.approx(54.0, rel=2e-3)


def test_power_too_few_conversions(tmp_path):
    t = np.linspace(0, 25e-6, 25001)
    ones = np.ones_like(t)
    power_record(tmp_path / "power.txt", t, ones, ones, ones, samp_pulses(t, 10e-6, 5e-6))
    with pytest.raises(MeasureError):
        post_power.power_figures(tmp_path / "power.txt")


def test_power_short_record(tmp_path):
    t = np.linspace(0, 5e-6, 101)
    ones = np.ones_like(t)
    np.savetxt(tmp_path / "power.txt", np.column_stack([t] + [ones] * 7), comments="",
               header="time v(vdd) i(vdd) v(vrs) i(vrefs) v(cks) i(vclk) v(xadc.samp)")
    with pytest.raises(MeasureError):
        post_power.power_figures(tmp_path / "power.txt")
