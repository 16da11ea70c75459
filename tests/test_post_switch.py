# ==============================================================================
# test_post_switch.py    Known-answer tests of the switch figures
# ==============================================================================
import numpy as np
import pytest

from weilo.measure import MeasureError
from weilo.post_switch import droop_high_lsb, droop_lsb, ron_max


def write(path, names, columns):
    rows = [" " + " ".join(names)]
    rows += [" " + " ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# On-resistance
# ------------------------------------------------------------------------------
def ron_file(path, resistance, current=10e-6):
    sweep = np.linspace(0.51, 1.71, 121)
    v_in = sweep - 0.01
    v_out = v_in - current * resistance(v_in)
    write(path, ["v-sweep", "v(ron_in)", "v(ron_out)", "i(vsense)"],
          [sweep, v_in, v_out, np.full_like(sweep, current)])


def test_ron_peak_known(tmp_path):
    path = tmp_path / "ron.txt"
    ron_file(path, lambda v: 600 + 800 * np.exp(-((v - 0.95) / 0.1) ** 2))
    assert ron_max(path) == pytest.approx(1400, rel=1e-3)


@pytest.mark.parametrize("peak_at", [0.6, 1.6])
def test_ron_peak_either_end(tmp_path, peak_at):
    path = tmp_path / "ron.txt"
    ron_file(path, lambda v: np.where(np.abs(v - peak_at) < 0.015, 2000.0, 900.0))
    assert ron_max(path) == pytest.approx(2000, rel=1e-3)


def test_ron_sign_of_current(tmp_path):
    path = tmp_path / "ron.txt"
    ron_file(path, lambda v: np.full_like(v, -1200.0), current=-10e-6)
    assert ron_max(path) == pytest.approx(1200, rel=1e-3)


def test_ron_short_sweep(tmp_path):
    path = tmp_path / "ron.txt"
    sweep = np.linspace(0.5, 1.2, 71)
    write(path, ["v-sweep", "v(ron_in)", "v(ron_out)", "i(vsense)"],
          [sweep, sweep, sweep - 0.01, np.full_like(sweep, 10e-6)])
    with pytest.raises(MeasureError):
        ron_max(path)


def test_ron_no_current(tmp_path):
    path = tmp_path / "ron.txt"
    ron_file(path, lambda v: np.full_like(v, 1000.0), current=0.0)
    with pytest.raises(MeasureError):
        ron_max(path)


def test_ron_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        ron_max(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Hold droop
# ------------------------------------------------------------------------------
def hold_file(path, slope, vdd=1.71, vref=1.2, stop=5.3e-6):
    t = np.linspace(0, stop, 5301)
    samp = np.where(t < 1e-6, vdd, 0.0)
    top = 1.10 + slope * np.clip(t - 1e-6, 0, None)
    write(path, ["time", "v(samp_hold)", "v(top_hold)", "v(vrs)"],
          [t, samp, top, np.full_like(t, vref)])


@pytest.mark.parametrize("slope", [58.6, -58.6])
def test_droop_known(tmp_path, slope):
    # 58.6 V/s over 4 us is 0.234 mV, 0.1 LSB of 2.34 mV
    path = tmp_path / "hold.txt"
    hold_file(path, slope)
    assert droop_lsb(path) == pytest.approx(0.1, rel=2e-3)


def test_droop_scales_with_reference(tmp_path):
    path = tmp_path / "hold.txt"
    hold_file(path, 58.6, vref=0.6)
    assert droop_lsb(path) == pytest.approx(0.2, rel=2e-3)


def test_droop_run_too_short(tmp_path):
    path = tmp_path / "hold.txt"
    hold_file(path, 10.0, stop=4.0e-6)
    with pytest.raises(MeasureError):
        droop_lsb(path)


def test_droop_switch_never_opens(tmp_path):
    path = tmp_path / "hold.txt"
    t = np.linspace(0, 5.3e-6, 101)
    write(path, ["time", "v(samp_hold)", "v(top_hold)", "v(vrs)"],
          [t, np.full_like(t, 1.71), np.full_like(t, 1.1), np.full_like(t, 1.2)])
    with pytest.raises(MeasureError):
        droop_lsb(path)


def test_droop_garbled(tmp_path):
    path = tmp_path / "hold.txt"
    path.write_text(" time v(samp_hold) v(top_hold) v(vrs)\n 0 1.7 1.1 1.2\n 1e-6 x 1.1 1.2\n 2e-6 0 1.1 1.2\n")
    with pytest.raises(MeasureError):
        droop_lsb(path)


# ------------------------------------------------------------------------------
# Droop of a high plate over a whole conversion
# ------------------------------------------------------------------------------
HIGH_NAMES = ["time", "v(samp_high1)", "v(top_high1)", "v(top_high2)", "v(vrs)"]


def high_file(path, slope_low_input, slope_high_input, vref=1.2, stop=5.3e-6):
    t = np.linspace(0, stop, 5301)
    samp = np.where(t < 1e-6, 1.71, 0.0)
    held = np.clip(t - 1e-6, 0, None)
    write(path, HIGH_NAMES, [t, samp, 1.70 + slope_low_input * held,
                             1.70 + slope_high_input * held, np.full_like(t, vref)])


def test_droop_high_known(tmp_path):
    # -55.8 V/s over 4.2 us is 0.234 mV, 0.1 LSB of 2.34 mV
    path = tmp_path / "high.txt"
    high_file(path, -55.8, 0.0)
    assert droop_high_lsb(path) == pytest.approx(0.1, rel=2e-3)


@pytest.mark.parametrize("slopes, expected", [((-111.6, -27.9), 0.2), ((-27.9, -111.6), 0.2),
                                              ((27.9, -111.6), 0.2), ((-111.6, 27.9), 0.2)])
def test_droop_high_takes_worse_plate(tmp_path, slopes, expected):
    path = tmp_path / "high.txt"
    high_file(path, *slopes)
    assert droop_high_lsb(path) == pytest.approx(expected, rel=2e-3)


def test_droop_high_window_is_whole_conversion(tmp_path):
    # a 1 mV step 100 ns after opening counts, because the window opens at 50 ns
    path = tmp_path / "high.txt"
    t = np.linspace(0, 5.3e-6, 5301)
    samp = np.where(t < 1e-6, 1.71, 0.0)
    top = np.where(t < 1.1e-6, 1.70, 1.699)
    write(path, HIGH_NAMES, [t, samp, top, np.full_like(t, 1.70), np.full_like(t, 1.2)])
    assert droop_high_lsb(path) == pytest.approx(1e-3 / (2.4 / 1024), rel=2e-3)


def test_droop_high_run_too_short(tmp_path):
    path = tmp_path / "high.txt"
    high_file(path, -10.0, 0.0, stop=5.1e-6)
    with pytest.raises(MeasureError):
        droop_high_lsb(path)


def test_droop_high_missing_plate(tmp_path):
    path = tmp_path / "high.txt"
    t = np.linspace(0, 5.3e-6, 101)
    write(path, ["time", "v(samp_high1)", "v(top_high1)", "v(vrs)"],
          [t, np.where(t < 1e-6, 1.71, 0.0), np.full_like(t, 1.7), np.full_like(t, 1.2)])
    with pytest.raises(MeasureError):
        droop_high_lsb(path)


def test_droop_high_garbled(tmp_path, garble):
    path = tmp_path / "high.txt"
    high_file(path, -10.0, 0.0)
    garble(path, 2000)
    with pytest.raises(MeasureError):
        droop_high_lsb(path)


def test_droop_high_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        droop_high_lsb(tmp_path / "absent.txt")
