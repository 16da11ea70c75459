# ==============================================================================
# test_post_cmp_speed.py    Known-answer tests of the decision time
# ==============================================================================
import numpy as np
import pytest

from weilo.post_cmp_speed import decision_time
from weilo.measure import MeasureError

VDD = 1.71
T = np.linspace(0, 3e-6, 300001)


def edge(t0, rise=1e-9):
    """A 0 to VDD ramp starting at t0."""
    return VDD * np.clip((T - t0) / rise, 0, 1)


def clock(first=1.0e-6, timed=2.3e-6):
    return edge(first) - edge(first + 0.2e-6) + edge(timed)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_delay_from_the_second_clock_edge():
    dec = edge(2.3e-6 + 7e-9)
    # both crossings at half swing, 7 ns apart
    assert decision_time(T, clock(), dec, VDD / 2) == pytest.approx(7e-9, abs=2e-11)


def test_slow_dec_edge_counts_at_half_swing():
    dec = edge(2.3e-6 + 7e-9, rise=4e-9)
    assert decision_time(T, clock(), dec, VDD / 2) == pytest.approx(8.5e-9, abs=2e-11)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_dec_already_high_fails():
    dec = edge(1.5e-6)
    with pytest.raises(MeasureError):
        decision_time(T, clock(), dec, VDD / 2)


def test_dec_that_never_rises_fails():
    with pytest.raises(MeasureError):
        decision_time(T, clock(), np.zeros_like(T), VDD / 2)


def test_single_clock_edge_fails():
    dec = edge(2.3e-6 + 7e-9)
    with pytest.raises(MeasureError):
        decision_time(T, edge(1.0e-6), dec, VDD / 2)


def test_garbled_waveform_fails():
    dec = edge(2.3e-6 + 7e-9)
    dec[1000] = np.nan
    with pytest.raises(MeasureError):
        decision_time(T, clock(), dec, VDD / 2)
