# ==============================================================================
# post_cmp_offset.py    Input-referred comparator offset from a DC sweep
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from weilo.measure import MeasureError, crossing_time, read_wrdata

DESCRIPTION = ("cmp_offset: offset_mv is the differential input at which the held latch's "
               "pair carries equal drain currents, so it holds the preamplifier's offset and "
               "the latch pair's offset referred through the preamplifier gain. "
               "offset_preamp_mv is the zero of the preamplifier outputs alone. "
               "Neither holds the latch's regenerative devices or any dynamic offset.")


def zero_crossing(x, y, name):
    """The one input at which y passes zero upwards, interpolated."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (y[0] < 0 < y[-1]):
        raise MeasureError(f"{name} does not rise through zero within the sweep "
                           f"({y[0]:.4g} to {y[-1]:.4g})")
    signs = np.sign(y)
    if np.count_nonzero(signs[1:] != signs[:-1]) > 2:
        raise MeasureError(f"{name} crosses zero more than once")
    return crossing_time(x, y, 0.0, rising=True, after=x[0])


def offset_figures(path):
    columns = read_wrdata(path, ["v-sweep", "preamp_out", "latch_out"])
    sweep = columns["v-sweep"]
    preamp = zero_crossing(sweep, columns["preamp_out"], "the preamplifier output")
    total = zero_crossing(sweep, columns["latch_out"], "the latch pair's current")
    return {"offset_mv": 1e3 * total,
            "offset_abs_mv": 1e3 * abs(total),
            "offset_preamp_mv": 1e3 * preamp,
            "offset_latch_mv": 1e3 * (total - preamp)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = offset_figures(folder / "cmp_offset.txt")
    except MeasureError as problem:
        print(f"cmp_offset post: {problem}", file=sys.stderr)
        return 1

    # a symmetric circuit gives an offset of a few femtovolts, printed as zero
    for name, value in figures.items():
        print(f"{name} = {value + 0.0:.4f}".replace("-0.0000", "0.0000"))
    print(DESCRIPTION)
    return 0


if __name__ == "__main__":
    sys.exit(main())
