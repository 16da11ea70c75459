# ==============================================================================
# post_startup.py    Bias start-up time against the operating point
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from weilo.measure import MeasureError, crossing_time, read_wrdata, settle_time, worst

# ------------------------------------------------------------------------------
# Limits of the operating point
# ------------------------------------------------------------------------------
# The beta multiplier also rests at zero current. An operating point outside
# this band means the bias came up dead, and every case would then settle at
# once to a dead tail, so no start-up time is given.
TAIL_DESIGN_UA = 13.4
BAND_LOW       = 0.5
BAND_HIGH      = 2.0
SETTLE_BAND    = 0.05
SUPPLY_FINAL_V = 1e-3

# A case that never settles reads as its whole window after the origin, a lower
# bound that fails the 10 us row. Shorter windows could pass a dead bias, so
# they are refused.
MIN_WINDOW_S   = 20e-6

CASES = [("ramp1", "startup_ramp1.txt"),
         ("ramp100", "startup_ramp100.txt"),
         ("dead", "startup_dead.txt")]
COLUMNS = ["time", "v(sup)", "v(kill)", "i(vtail)"]


def operating_tail(path):
    """Tail current of the flat run that starts from the operating point."""
    columns = read_wrdata(path, COLUMNS)
    return float(columns["i(vtail)"][0])


def check_band(tail):
    low = BAND_LOW * TAIL_DESIGN_UA * 1e-6
    high = BAND_HIGH * TAIL_DESIGN_UA * 1e-6
    if not low <= tail <= high:
        raise MeasureError(f"operating-point tail current {tail * 1e6:.3f} uA lies outside "
                           f"{low * 1e6:.2f} to {high * 1e6:.2f} uA: the bias is dead")


def origin(t, supply, kill):
    """When the supply is final, or the dead start is released, whichever is later."""
    final = supply[-1]
    if final <= 0:
        raise MeasureError("the supply never rises")
    away = np.abs(supply - final) > SUPPLY_FINAL_V
    start = t[np.nonzero(away)[0][-1] + 1] if away.any() else t[0]

    # a release is a rising edge of the hold device's gate
    if kill.min() < final / 2 < kill[-1]:
        start = max(start, crossing_time(t, kill, final / 2, rising=True))
    return start


def case_settle(path, tail):
    """Settling time of one case, and whether it is only a lower bound."""
    columns = read_wrdata(path, COLUMNS)
    t = columns["time"]
    when = origin(t, columns["v(sup)"], columns["v(kill)"])
    if t[-1] - when < MIN_WINDOW_S:
        raise MeasureError(f"{path.name}: {(t[-1] - when) * 1e6:.1f} us after the origin, "
                           f"at least {MIN_WINDOW_S * 1e6:.0f} us needed")
    current = columns["i(vtail)"]
    if abs(current[-1] - tail) > SETTLE_BAND * abs(tail):
        return t[-1] - when, True
    return settle_time(t, current, tail, when, SETTLE_BAND), False


def startup_figures(folder):
    folder = Path(folder)
    tail = operating_tail(folder / "startup_op.txt")
    figures = {"tail_op_ua": tail * 1e6,
               "tail_band_low_ua": BAND_LOW * TAIL_DESIGN_UA,
               "tail_band_high_ua": BAND_HIGH * TAIL_DESIGN_UA}
    check_band(tail)
    unsettled = []
    for name, file in CASES:
        value, bound = case_settle(folder / file, tail)
        figures[f"settle_{name}_us"] = value * 1e6
        if bound:
            unsettled.append(name)
    figures["unsettled_cases"] = len(unsettled)
    figures["settle_us"] = worst(figures[f"settle_{name}_us"] for name, _ in CASES)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = startup_figures(folder)
    except MeasureError as problem:
        # the operating point is printed even when the band check fails
        try:
            tail = operating_tail(folder / "startup_op.txt")
            print(f"tail_op_ua = {tail * 1e6:.4f}")
        except MeasureError:
            pass
        print(f"tail_band_low_ua = {BAND_LOW * TAIL_DESIGN_UA:.2f}")
        print(f"tail_band_high_ua = {BAND_HIGH * TAIL_DESIGN_UA:.2f}")
        print(f"startup post: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    if figures["unsettled_cases"]:
        print("startup: a case never settled; its figure is its whole window, a lower bound")
    return 0


if __name__ == "__main__":
    sys.exit(main())
