# ==============================================================================
# test_post_cmp_noise.py    Known-answer tests of the noise estimate
# ==============================================================================
import numpy as np
import pytest

from weilo import post_cmp_noise
from weilo.measure import MeasureError

POLE = 57e6
DENSITY = 1e-14


def write_columns(path, names, columns):
    lines = [" " + " ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, gain=8.0, stop=1e10, drive=1.0):
    f = np.logspace(3, np.log10(stop), int(20 * np.log10(stop / 1e3)) + 1)
    write_columns(folder / "cmp_noise_gain.txt", ["frequency", "gain_out", "gain_in"],
                  [f, np.full_like(f, gain * drive), np.full_like(f, drive)])
    spectrum = np.sqrt(DENSITY / (1 + (f / POLE) ** 2))
    write_columns(folder / "cmp_noise.txt", ["frequency", "onoise_spectrum"], [f, spectrum])


def one_pole_rms():
    return np.sqrt(DENSITY * POLE * (np.arctan(1e10 / POLE) - np.arctan(1e3 / POLE)))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_one_pole_spectrum(tmp_path):
    write_run(tmp_path)
    figures = post_cmp_noise.noise_figures(tmp_path)
    assert figures["preamp_gain"] == pytest.approx(8.0)
    assert figures["preamp_mv"] == pytest.approx(1e3 * one_pole_rms() / 8, rel=5e-3)
    assert figures["latch_mv"] == pytest.approx(0.125)
    assert figures["noise_mv"] == pytest.approx(np.hypot(figures["preamp_mv"], 0.125))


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


def test_no_input_signal_fails(tmp_path):
    write_run(tmp_path, drive=0.0)
    with pytest.raises(MeasureError):
        post_cmp_noise.noise_figures(tmp_path)


def test_missing_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "cmp_noise.txt").unlink()
    with pytest.raises(MeasureError):
        post_cmp_noise.noise_figures(tmp_path)


def test_garbled_file_fails(tmp_path, garble):
    write_run(tmp_path)
    garble(tmp_path / "cmp_noise.txt", 7)
    with pytest.raises(MeasureError):
        post_cmp_noise.noise_figures(tmp_path)
