# ==============================================================================
# test_post_startup.py    Known-answer tests of the start-up measurement
# ==============================================================================
import numpy as np
import pytest

from weilo import post_startup
from weilo.measure import MeasureError

TAIL = 13.4e-6
VDD = 1.8


def write_case(path, t, supply, kill, tail):
    rows = np.column_stack([t, supply, kill, tail])
    lines = [" time v(sup) v(kill) i(vtail)"]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ramp_case(path, tramp, tau, stop=40e-6):
    """Supply ramp to VDD over tramp, tail settling with tau after the ramp ends."""
    t = np.linspace(0, stop, 40001)
    supply = np.clip(t / tramp, 0, 1) * VDD
    tail = TAIL * (1 - np.exp(-np.clip(t - tramp, 0, None) / tau))
    write_case(path, t, supply, np.full_like(t, VDD), tail)


def dead_case(path, release, tau, stop=40e-6):
    t = np.linspace(0, stop, 40001)
    kill = np.where(t < release, 0.0, VDD)
    tail = TAIL * (1 - np.exp(-np.clip(t - release, 0, None) / tau))
    write_case(path, t, np.full_like(t, VDD), kill, tail)


def flat_op(path, tail=TAIL):
    t = np.linspace(0, 200e-9, 11)
    write_case(path, t, np.full_like(t, VDD), np.full_like(t, VDD), np.full_like(t, tail))


def good_folder(folder, taus=(1e-6, 0.5e-6, 2e-6)):
    flat_op(folder / "startup_op.txt")
    ramp_case(folder / "startup_ramp1.txt", 1e-6, taus[0])
    ramp_case(folder / "startup_ramp100.txt", 10e-6, taus[1])
    dead_case(folder / "startup_dead.txt", 2e-6, taus[2])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_settle_counted_from_end_of_ramp(tmp_path):
    ramp_case(tmp_path / "case.txt", 1e-6, 1e-6)
    # 5 % band reached 3.0 tau after the ramp ends, not after t = 0
    assert post_startup.case_settle(tmp_path / "case.txt", TAIL) == (pytest.approx(3.0e-6, rel=2e-3), False)


def test_settle_counted_from_release(tmp_path):
    dead_case(tmp_path / "case.txt", 5e-6, 2e-6)
    assert post_startup.case_settle(tmp_path / "case.txt", TAIL) == (pytest.approx(6.0e-6, rel=2e-3), False)


def test_settled_before_origin_reads_zero(tmp_path):
    t = np.linspace(0, 130e-6, 13001)
    supply = np.clip(t / 100e-6, 0, 1) * VDD
    tail = np.where(t > 20e-6, TAIL, 0.0)
    write_case(tmp_path / "case.txt", t, supply, np.full_like(t, VDD), tail)
    assert post_startup.case_settle(tmp_path / "case.txt", TAIL) == (0.0, False)


def test_worst_case_in_both_orders(tmp_path):
    good_folder(tmp_path, taus=(1e-6, 0.5e-6, 2e-6))
    first = post_startup.startup_figures(tmp_path)
    assert first["settle_us"] == pytest.approx(6.0, rel=2e-3)
    assert first["tail_op_ua"] == pytest.approx(13.4)

    good_folder(tmp_path, taus=(2e-6, 0.5e-6, 1e-6))
    second = post_startup.startup_figures(tmp_path)
    assert second["settle_us"] == pytest.approx(6.0, rel=2e-3)
    assert second["settle_ramp1_us"] == pytest.approx(6.0, rel=2e-3)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_dead_operating_point_fails(tmp_path, capsys, monkeypatch):
    good_folder(tmp_path)
    flat_op(tmp_path / "startup_op.txt", tail=2e-11)
    with pytest.raises(MeasureError):
        post_startup.startup_figures(tmp_path)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_startup.main() != 0
    printed = capsys.readouterr().out
    assert "tail_op_ua" in printed
    assert "settle_us" not in printed


def test_high_operating_point_fails():
    with pytest.raises(MeasureError):
        post_startup.check_band(30e-6)
    post_startup.check_band(13.4e-6)


def test_never_settles_reads_its_window(tmp_path):
    good_folder(tmp_path)
    t = np.linspace(0, 32e-6, 3201)
    kill = np.where(t < 2e-6, 0.0, VDD)
    write_case(tmp_path / "startup_dead.txt", t, np.full_like(t, VDD), kill, np.full_like(t, 5e-11))
    figures = post_startup.startup_figures(tmp_path)
    assert figures["settle_dead_us"] == pytest.approx(30.0, abs=0.02)
    assert figures["settle_us"] == pytest.approx(30.0, abs=0.02)
    assert figures["unsettled_cases"] == 1


def test_never_settles_in_short_window_fails(tmp_path):
    good_folder(tmp_path)
    t = np.linspace(0, 12e-6, 1201)
    kill = np.where(t < 2e-6, 0.0, VDD)
    write_case(tmp_path / "startup_dead.txt", t, np.full_like(t, VDD), kill, np.full_like(t, 5e-11))
    with pytest.raises(MeasureError):
        post_startup.startup_figures(tmp_path)


def test_missing_case_fails(tmp_path):
    good_folder(tmp_path)
    (tmp_path / "startup_ramp100.txt").unlink()
    with pytest.raises(MeasureError):
        post_startup.startup_figures(tmp_path)


def test_garbled_case_fails(tmp_path, garble):
    good_folder(tmp_path)
    garble(tmp_path / "startup_ramp1.txt", 5)
    with pytest.raises(MeasureError):
        post_startup.startup_figures(tmp_path)
