# ==============================================================================
# test_post_cmp_noise.py    Known-answer tests of the noise estimate
# ==============================================================================
import numpy as np
import pytest

from weilo import post_cmp_noise
from weilo.measure import MeasureError

POLE    = 57e6
DENSITY = 1e-14
PREFIX  = "onoise.m.xcmp.xcore.xlatch."
NFET    = ".msky130_fd_pr__nfet_01v8"

# held latch: white drain-current density behind 1 V/mA, 1 mS of transconductance
LATCH_DENSITY = 4e-17
LATCH_GAIN    = 1.0
WINDOW        = 100e-12
SUPPLY        = 1.8
THRESHOLD     = 0.6


def write_columns(path, names, columns):
    lines = [" " + " ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def write_preamp(folder, gain=8.0, stop=1e10, drive=1.0):
    f = np.logspace(3, np.log10(stop), int(20 * np.log10(stop / 1e3)) + 1)
    write_columns(folder / "cmp_noise_gain.txt", ["frequency", "gain_out", "gain_in"],
                  [f, np.full_like(f, gain * drive), np.full_like(f, drive)])
    spectrum = np.sqrt(DENSITY / (1 + (f / POLE) ** 2))
    write_columns(folder / "cmp_noise.txt", ["frequency", "onoise_spectrum"], [f, spectrum])


def write_transient(folder, window=WINDOW, fall=True):
    """Clock crosses half the supply at 1 ns, the outputs' common mode falls
    through the end level `window` later."""
    t = np.linspace(0, 2e-9, 2001)
    clock = np.clip((t - 0.95e-9) / 0.1e-9, 0, 1) * SUPPLY
    end = 1e-9 + window
    level = SUPPLY - THRESHOLD
    slope = THRESHOLD / 50e-12 if fall else 0.0
    common = np.where(t < end - 50e-12, SUPPLY,
                      SUPPLY - slope * (t - (end - 50e-12)))
    common = np.maximum(common, 0.2)
    write_columns(folder / "latch_tran.txt", ["time", "v(clk)", "v(vdd)", "out_cm", "v(vtp)"],
                  [t, clock, np.full_like(t, SUPPLY), common, np.full_like(t, level)])


def write_latch(folder, devices=(("xm1", 0.5), ("xm2", 0.5)), gain=LATCH_GAIN, stop=1e12):
    """Held-latch files; each device carries a share of LATCH_DENSITY."""
    f = np.logspace(3, np.log10(stop), int(20 * np.log10(stop / 1e3)) + 1)
    names = ["frequency", "onoise_spectrum"]
    columns = [f, np.full_like(f, 1e-6)]
    for device, share in devices:
        names.append(PREFIX + device + NFET)
        columns.append(np.full_like(f, np.sqrt(share * LATCH_DENSITY)))
    write_columns(folder / "latch_noise.txt", names, columns)
    write_columns(folder / "latch_gain.txt", ["frequency", "latch_out", "latch_in"],
                  [f, np.full_like(f, gain * 0.1), np.full_like(f, 0.1)])


def write_run(folder, gain=8.0, stop=1e10, drive=1.0):
    write_preamp(folder, gain, stop, drive)
    write_transient(folder)
    write_latch(folder)


def one_pole_rms():
    return np.sqrt(DENSITY * POLE * (np.arctan(1e10 / POLE) - np.arctan(1e3 / POLE)))


def white_rms(density, window):
    return np.sqrt(density / (2 * window))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_one_pole_spectrum(tmp_path):
    write_run(tmp_path)
    figures = post_cmp_noise.noise_figures(tmp_path)
    latch = white_rms(LATCH_DENSITY, WINDOW)
    assert figures["preamp_gain"] == pytest.approx(8.0)
    assert figures["preamp_mv"] == pytest.approx(1e3 * one_pole_rms() / 8, rel=5e-3)
    assert figures["latch_integration_ps"] == pytest.approx(100.0, rel=1e-3)
    assert figures["latch_input_mv"] == pytest.approx(1e3 * latch, rel=1e-2)
    assert figures["latch_mv"] == pytest.approx(1e3 * latch / 8, rel=1e-2)
    assert figures["noise_mv"] == pytest.approx(np.hypot(figures["preamp_mv"], figures["latch_mv"]))


def test_white_density_through_the_window():
    f = np.logspace(3, 12, 181)
    assert post_cmp_noise.windowed_noise(f, np.full_like(f, 1e-16), 1e-10) == \
        pytest.approx(white_rms(1e-16, 1e-10), rel=5e-3)
    assert post_cmp_noise.windowed_noise(f, np.full_like(f, 1e-16), 2e-10) == \
        pytest.approx(white_rms(1e-16, 2e-10), rel=5e-3)


def test_flicker_density_through_the_window():
    f = np.logspace(3, 12, 181)
    corner = 1e7
    rms = post_cmp_noise.windowed_noise(f, 1e-16 * (1 + corner / f), 1e-10)
    # the integral of sinc^2(x)/x from e upwards is ln(1/e) - (ln 2 pi + Euler's gamma - 3/2)
    flicker = 1e-16 * corner * (np.log(1 / (1e3 * 1e-10)) - (np.log(2 * np.pi) + np.euler_gamma - 1.5))
    assert rms ** 2 == pytest.approx(white_rms(1e-16, 1e-10) ** 2 + flicker, rel=5e-3)


def test_latch_gain_divides_its_noise(tmp_path):
    write_run(tmp_path)
    write_latch(tmp_path, gain=2.0)
    figures = post_cmp_noise.noise_figures(tmp_path)
    assert figures["latch_input_mv"] == pytest.approx(1e3 * white_rms(LATCH_DENSITY, WINDOW) / 2,
                                                      rel=1e-2)


def test_longer_window_lowers_latch_noise(tmp_path):
    write_run(tmp_path)
    short = post_cmp_noise.noise_figures(tmp_path)["latch_input_mv"]
    write_transient(tmp_path, window=4 * WINDOW)
    long = post_cmp_noise.noise_figures(tmp_path)["latch_input_mv"]
    assert short == pytest.approx(2 * long, rel=1e-2)


def test_only_latch_devices_count(tmp_path):
    write_run(tmp_path)
    write_latch(tmp_path, devices=(("xm1", 0.25), ("xm2", 0.25), ("xm5", 0.5)))
    f, density = post_cmp_noise.latch_density(tmp_path / "latch_noise.txt")
    assert density == pytest.approx(np.full_like(f, LATCH_DENSITY), rel=1e-9)


def test_device_parts_are_not_counted_twice(tmp_path):
    f = np.logspace(3, 12, 181)
    total = PREFIX + "xm1" + NFET
    names = ["frequency", total, total + ".id", total + ".1overf"]
    columns = [f, np.full_like(f, 5.0), np.full_like(f, 3.0), np.full_like(f, 4.0)]
    write_columns(tmp_path / "latch_noise.txt", names, columns)
    _, density = post_cmp_noise.latch_density(tmp_path / "latch_noise.txt")
    assert density == pytest.approx(np.full_like(f, 25.0))


def test_gain_divides_both_terms(tmp_path):
    write_run(tmp_path, gain=4.0)
    low = post_cmp_noise.noise_figures(tmp_path)
    write_run(tmp_path, gain=8.0)
    high = post_cmp_noise.noise_figures(tmp_path)
    assert low["preamp_mv"] == pytest.approx(2 * high["preamp_mv"], rel=1e-9)
    assert low["latch_mv"] == pytest.approx(2 * high["latch_mv"], rel=1e-9)


def test_gain_is_a_ratio(tmp_path):
    write_run(tmp_path, drive=0.5)
    assert post_cmp_noise.noise_figures(tmp_path)["preamp_gain"] == pytest.approx(8.0)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_band_short_of_the_pole_fails(tmp_path):
    write_run(tmp_path, stop=1e8)
    with pytest.raises(MeasureError):
        post_cmp_noise.noise_figures(tmp_path)


def test_band_short_of_the_window_fails(tmp_path):
    write_run(tmp_path)
    write_latch(tmp_path, stop=1e11)
    with pytest.raises(MeasureError):
        post_cmp_noise.noise_figures(tmp_path)


def test_no_input_signal_fails(tmp_path):
    write_run(tmp_path, drive=0.0)
    with pytest.raises(MeasureError):
        post_cmp_noise.noise_figures(tmp_path)


def test_latch_that_never_integrates_fails(tmp_path):
    write_run(tmp_path)
    write_transient(tmp_path, fall=False)
    with pytest.raises(MeasureError):
        post_cmp_noise.noise_figures(tmp_path)


def test_no_latch_device_fails(tmp_path):
    write_run(tmp_path)
    write_latch(tmp_path, devices=())
    with pytest.raises(MeasureError):
        post_cmp_noise.noise_figures(tmp_path)


@pytest.mark.parametrize("name", ["cmp_noise.txt", "latch_noise.txt", "latch_gain.txt",
                                  "latch_tran.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        post_cmp_noise.noise_figures(tmp_path)


@pytest.mark.parametrize("name", ["cmp_noise.txt", "latch_noise.txt", "latch_gain.txt",
                                  "latch_tran.txt"])
def test_garbled_file_fails(tmp_path, garble, name):
    write_run(tmp_path)
    garble(tmp_path / name, 7)
    with pytest.raises(MeasureError):
        post_cmp_noise.noise_figures(tmp_path)
