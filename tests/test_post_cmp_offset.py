# ==============================================================================
# test_post_cmp_offset.py    Known-answer tests of the offset sweep
# ==============================================================================
import numpy as np
import pytest

from weilo import post_cmp_offset
from weilo.measure import MeasureError


def write_sweep(path, preamp_offset, total_offset, gain=8.0, sweep=None):
    """Preamplifier outputs and held-latch currents of a tanh-shaped comparator."""
    if sweep is None:
        sweep = np.arange(-80e-3, 80.5e-3, 1e-3)
    preamp = 0.6 * np.tanh(gain * (sweep - preamp_offset) / 0.6)
    latch = 3e-4 * np.tanh(gain * (sweep - total_offset) / 0.4)
    rows = np.column_stack([sweep, preamp, latch])
    header = " v-sweep preamp_out latch_out"
    lines = [header] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_positive_and_negative_offsets(tmp_path):
    path = tmp_path / "cmp_offset.txt"
    write_sweep(path, preamp_offset=3.25e-3, total_offset=-2.5e-3)
    figures = post_cmp_offset.offset_figures(path)
    assert figures["offset_preamp_mv"] == pytest.approx(3.25, abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(-2.5, abs=1e-3)
    assert figures["offset_abs_mv"] == pytest.approx(2.5, abs=1e-3)
    assert figures["offset_latch_mv"] == pytest.approx(-5.75, abs=2e-3)


def test_offset_between_sweep_points(tmp_path):
    path = tmp_path / "cmp_offset.txt"
    write_sweep(path, preamp_offset=0.4e-3, total_offset=12.7e-3)
    figures = post_cmp_offset.offset_figures(path)
    assert figures["offset_preamp_mv"] == pytest.approx(0.4, abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(12.7, abs=1e-3)


def test_no_offset(tmp_path):
    path = tmp_path / "cmp_offset.txt"
    write_sweep(path, 0.0, 0.0)
    figures = post_cmp_offset.offset_figures(path)
    assert figures["offset_abs_mv"] == pytest.approx(0.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_offset_outside_the_sweep_fails(tmp_path):
    path = tmp_path / "cmp_offset.txt"
    write_sweep(path, 0.0, 95e-3)
    with pytest.raises(MeasureError):
        post_cmp_offset.offset_figures(path)


def test_swapped_polarity_fails(tmp_path):
    path = tmp_path / "cmp_offset.txt"
    write_sweep(path, 0.0, 1e-3, gain=-8.0)
    with pytest.raises(MeasureError):
        post_cmp_offset.offset_figures(path)


def test_several_crossings_fail(tmp_path):
    path = tmp_path / "cmp_offset.txt"
    sweep = np.arange(-80e-3, 80.5e-3, 1e-3)
    write_sweep(path, 0.0, 0.0, sweep=sweep)
    text = path.read_text().splitlines()
    rows = np.array([[float(word) for word in line.split()] for line in text[1:]])
    rows[:, 2] = np.sin(sweep / 10e-3) + 0.5 * sweep / 80e-3
    lines = [text[0]] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post_cmp_offset.offset_figures(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post_cmp_offset.offset_figures(tmp_path / "cmp_offset.txt")


def test_garbled_file_fails(tmp_path, garble):
    path = tmp_path / "cmp_offset.txt"
    write_sweep(path, 0.0, 1e-3)
    garble(path, 40)
    with pytest.raises(MeasureError):
        post_cmp_offset.offset_figures(path)
