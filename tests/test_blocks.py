# ==============================================================================
# test_blocks.py    Block-simulation readers of the model
# ==============================================================================
import numpy as np
import pytest

from weilo.agreement_bench import trim_code
from weilo.blocks import VCM, Run, SimulationError, extra_charge, printed

FEMTO = 1e-15


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------
def test_printed_reads_each_value():
    log = "Note: no errors\nfront_p_ff = 2.441e+01\nfront_n_ff = -3.5\n"
    assert printed(log, ["front_p_ff", "front_n_ff"], "front") == {
        "front_p_ff": 24.41, "front_n_ff": -3.5}


@pytest.mark.parametrize("log", [
    "front_n_ff = 1\n",
    "front_p_ff = 1\nfront_p_ff = 2\nfront_n_ff = 1\n",
    "front_p_ff = nan\nfront_n_ff = 1\n",
    "front_p_ff = 1.2.3\nfront_n_ff = 1\n",
    "",
])
def test_printed_fails_on_missing_or_garbled(log):
    with pytest.raises(SimulationError):
        printed(log, ["front_p_ff", "front_n_ff"], "front")


# ------------------------------------------------------------------------------
# Extra sampled charge
# ------------------------------------------------------------------------------
RAMP    = np.linspace(VCM - 0.62, VCM + 0.62, 1241)
SAMPLED = VCM + np.array([-0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6])


def test_linear_front_and_injection():
    front, coefficients = extra_charge(RAMP, 25 * FEMTO * RAMP + 3e-15, SAMPLED,
                                       80 * FEMTO * (SAMPLED - VCM) + 7e-15)
    assert front == pytest.approx(25 * FEMTO, rel=1e-6)
    assert coefficients == pytest.approx([0, 0, 80 * FEMTO, 7e-15], abs=1e-20)


def test_injection_sign_kept():
    _, rising = extra_charge(RAMP, 25 * FEMTO * RAMP, SAMPLED, 40 * FEMTO * (SAMPLED - VCM))
    _, falling = extra_charge(RAMP, 25 * FEMTO * RAMP, SAMPLED, -40 * FEMTO * (SAMPLED - VCM))
    assert rising[-2] == pytest.approx(40 * FEMTO, rel=1e-6)
    assert falling[-2] == pytest.approx(-40 * FEMTO, rel=1e-6)


def test_saturating_front_lowers_large_signal_charge():
    # a Miller charge of 20 fF that saturates 0.1 V from the common mode
    miller = 20 * FEMTO * 0.1 * np.tanh((RAMP - VCM) / 0.1)
    front, coefficients = extra_charge(RAMP, 25 * FEMTO * RAMP + miller, SAMPLED,
                                       np.zeros(SAMPLED.size))
    assert 25 * FEMTO + 17 * FEMTO < front < 25 * FEMTO + 20 * FEMTO
    chord = (np.polyval(coefficients, 0.5) - np.polyval(coefficients, -0.5)) / 1.0
    assert chord == pytest.approx(-(front - 25 * FEMTO) + 20 * FEMTO * 0.1 * np.tanh(5) / 0.5,
                                  abs=2 * FEMTO)


def test_ramp_must_cover_inputs():
    short = np.linspace(VCM - 0.3, VCM + 0.3, 601)
    with pytest.raises(SimulationError):
        extra_charge(short, 25 * FEMTO * short, SAMPLED, np.zeros(SAMPLED.size))


@pytest.mark.parametrize("voltage, sampled, injected", [
    (RAMP[::-1], SAMPLED, np.zeros(7)),
    (RAMP[:5], SAMPLED, np.zeros(7)),
    (RAMP, SAMPLED[:3], np.zeros(3)),
    (RAMP, SAMPLED, np.zeros(6)),
])
def test_garbled_series_fail(voltage, sampled, injected):
    with pytest.raises(SimulationError):
        extra_charge(voltage, 25 * FEMTO * voltage, sampled, injected)


# ------------------------------------------------------------------------------
# Run parameters
# ------------------------------------------------------------------------------
class Parameters(Run):
    def __init__(self, environ):
        self.environ = environ


def test_trim_code_default_and_set():
    assert trim_code(Parameters({}), "trim_msb") == 4
    assert trim_code(Parameters({"SIGNOFF_TRIM_MSB1": "6.0"}), "trim_msb1") == 6


@pytest.mark.parametrize("value", ["8", "-1", "1.5", "x"])
def test_trim_code_refuses_other_values(value):
    with pytest.raises(SimulationError):
        trim_code(Parameters({"SIGNOFF_TRIM_MSB": value}), "trim_msb")
