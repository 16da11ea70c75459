# ==============================================================================
# trim.py    Production trim of the two largest capacitors
# ==============================================================================
from dataclasses import dataclass
from itertools import product

import numpy as np

from weilo import linearity

TRIM_CODES    = range(8)
MID_TRIM      = 4
TRANSITIONS   = (256, 512, 768)
GUARD         = 2
SPAN          = 16

# The procedure assumes that one step adds Cu/16, the smallest bit's MIM, to
# the capacitor on both sides, which is 2/16 LSB of differential weight. The
# drawn bits weigh more with their wiring (datasheet, section 8).
STEP_LSB = 0.125

# Per step of (trim_msb, trim_msb1). Code 512 sees C8 against the lower
# weights, which include C7. Codes 256 and 768 see C7 against C6 to C0.
SENSITIVITY = {
    256: (0.0,       STEP_LSB),
    512: (STEP_LSB, -STEP_LSB),
    768: (0.0,       STEP_LSB),
}


class TrimError(ValueError):
    pass


@dataclass
class TrimChoice:
    trim_msb: int
    trim_msb1: int
    measured: dict
    predicted: dict
    note: str


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def transition_errors(codes):
    """Error in LSB where C8 or C7 switches, keyed by the code above the transition.

    A capacitor error widens or narrows that code alone, so every transition
    level above it moves by the error. The levels from the cumulative
    histogram, 16 either side, are fitted with one line and a step, and the
    step is the error. The fit averages out the comparator noise at each level
    and takes out any gain. The levels within two codes of the transition are
    left out, because noise smears the step over them.
    """
    try:
        hits = linearity.ramp_histogram(codes)
    except linearity.LinearityError as error:
        raise TrimError(str(error)) from None
    levels = np.concatenate(([0], np.cumsum(hits))) / hits[1:-1].mean()
    errors = {}
    for code in TRANSITIONS:
        below = np.arange(code - GUARD - SPAN + 1, code - GUARD + 1)
        above = np.arange(code + GUARD + 1, code + GUARD + SPAN + 1)
        index = np.concatenate((below, above))
        basis = np.column_stack((np.ones(index.size), index - code, index > code))
        fit = np.linalg.lstsq(basis, levels[index], rcond=None)[0]
        errors[code] = float(fit[2])
    return errors


def predict(errors, trim_msb, trim_msb1, ramp_msb=MID_TRIM, ramp_msb1=MID_TRIM):
    """Transition errors expected at other trim codes than the ramp's."""
    return {code: errors[code]
            + SENSITIVITY[code][0] * (trim_msb - ramp_msb)
            + SENSITIVITY[code][1] * (trim_msb1 - ramp_msb1)
            for code in TRANSITIONS}


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------
def _check_code(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value not in TRIM_CODES:
        raise TrimError(f"{name} must be an integer code 0 to 7, got {value!r}")
    return int(value)


def choose(codes, ramp_msb=MID_TRIM, ramp_msb1=MID_TRIM):
    """Trim codes that minimise the worst predicted transition error."""
    ramp_msb = _check_code(ramp_msb, "ramp_msb")
    ramp_msb1 = _check_code(ramp_msb1, "ramp_msb1")
    measured = transition_errors(codes)

    # exact solution without the range limit, clamped one code at a time
    best_msb1 = ramp_msb1 - (measured[256] + measured[768]) / (2 * STEP_LSB)
    clamped_msb1 = min(max(int(np.rint(best_msb1)), TRIM_CODES[0]), TRIM_CODES[-1])
    best_msb = ramp_msb + (STEP_LSB * (clamped_msb1 - ramp_msb1) - measured[512]) / STEP_LSB

    # search of all 64 codes, ties broken by the sum of squares
    def cost(pair):
        errors = np.array(list(predict(measured, *pair, ramp_msb, ramp_msb1).values()))
        return (np.max(np.abs(errors)), np.sum(errors ** 2))

    trim_msb, trim_msb1 = min(product(TRIM_CODES, TRIM_CODES), key=cost)
    predicted = predict(measured, trim_msb, trim_msb1, ramp_msb, ramp_msb1)
    worst = max(abs(value) for value in predicted.values())

    notes = []
    for name, best, chosen in (("trim_msb", best_msb, trim_msb), ("trim_msb1", best_msb1, trim_msb1)):
        if int(np.rint(best)) not in TRIM_CODES:
            notes.append(f"{name} would need code {best:.1f}, beyond 0 to 7, so code {chosen} "
                         f"is used")
    notes.append(f"trim_msb {trim_msb} and trim_msb1 {trim_msb1} predict a worst transition "
                 f"error of {worst:.3f} LSB")
    return TrimChoice(trim_msb, trim_msb1, measured, predicted, ". ".join(notes))
