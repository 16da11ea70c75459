# ==============================================================================
# post_switch.py    On-resistance and hold droop of the sample switch
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from weilo.measure import MeasureError, crossing_time, read_wrdata, ron, worst

RON_RANGE = (0.5, 1.7)
HOLD_DELAY = 250e-9
HOLD_TIME = 4e-6

# The high plate is judged over a whole conversion, from just after the
# switch's gate has fallen.
HIGH_DELAY = 50e-9
HIGH_TIME = 4.2e-6


def ron_max(path):
    columns = read_wrdata(path, ["v(ron_in)", "v(ron_out)", "i(vsense)"])
    v_in = columns["v(ron_in)"]
    inside = (v_in >= RON_RANGE[0] - 1e-3) & (v_in <= RON_RANGE[1] + 1e-3)

    # the sweep must reach both ends of the range
    if not inside.any() or v_in[inside].min() > RON_RANGE[0] + 0.02 \
            or v_in[inside].max() < RON_RANGE[1] - 0.02:
        raise MeasureError(f"{path}: sweep does not cover {RON_RANGE[0]} to {RON_RANGE[1]} V")
    values = [ron(across, current) for across, current in
              zip(v_in[inside] - columns["v(ron_out)"][inside], columns["i(vsense)"][inside])]
    return worst(values, larger_is_worse=True)


def held_change_lsb(t, samp, top, vref, delay, span):
    """Change of a held plate from delay to delay + span after samp falls, in LSB."""
    level = 0.5 * samp.max()
    opened = crossing_time(t, samp, level, rising=False)
    start = opened + delay
    stop = start + span
    if stop > t[-1]:
        raise MeasureError(f"hold ends at {t[-1]:.3g} s, before {stop:.3g} s")
    vref = float(np.median(vref))
    if not vref > 0:
        raise MeasureError("no reference level")
    lsb = 2 * vref / 1024
    return abs(np.interp(stop, t, top) - np.interp(start, t, top)) / lsb


def droop_lsb(path):
    columns = read_wrdata(path, ["time", "v(samp_hold)", "v(top_hold)", "v(vrs)"])
    try:
        return held_change_lsb(columns["time"], columns["v(samp_hold)"], columns["v(top_hold)"],
                               columns["v(vrs)"], HOLD_DELAY, HOLD_TIME)
    except MeasureError as problem:
        raise MeasureError(f"{path}: {problem}") from None


def droop_high_lsb(path):
    plates = ["v(top_high1)", "v(top_high2)"]
    columns = read_wrdata(path, ["time", "v(samp_high1)", "v(vrs)"] + plates)
    try:
        values = [held_change_lsb(columns["time"], columns["v(samp_high1)"], columns[plate],
                                  columns["v(vrs)"], HIGH_DELAY, HIGH_TIME) for plate in plates]
    except MeasureError as problem:
        raise MeasureError(f"{path}: {problem}") from None
    return worst(values, larger_is_worse=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        resistance = ron_max(folder / "switch_ron.txt")
        droop = droop_lsb(folder / "switch_hold.txt")
        droop_high = droop_high_lsb(folder / "switch_high.txt")
    except MeasureError as problem:
        print(f"switch post: {problem}", file=sys.stderr)
        return 1
    print(f"ron_max_ohm = {resistance:.1f}")
    print(f"droop_lsb = {droop:.3g}")
    print(f"droop_high_lsb = {droop_high:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
