# ==============================================================================
# post_cmp_speed.py    Decision time from the timed latch clock edge
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from weilo.measure import MeasureError, crossing_time, read_wrdata


def decision_time(t, clk, dec, level):
    """dec's rise after the second rising clock edge, with dec low at that edge."""
    first = crossing_time(t, clk, level, rising=True)
    timed = crossing_time(t, clk, level, rising=True, after=first + 1e-12)
    if np.interp(timed, t, dec) > level:
        raise MeasureError("dec is already high at the timed clock edge")
    rise = crossing_time(t, dec, level, rising=True)
    if rise < timed:
        raise MeasureError("dec rises before the timed clock edge")
    return rise - timed


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        columns = read_wrdata(folder / "cmp_speed.txt", ["time", "v(clk)", "v(dec)"])
        delay = decision_time(columns["time"], columns["v(clk)"], columns["v(dec)"], vdd / 2)
    except (KeyError, ValueError) as problem:
        print(f"cmp_speed post: {problem}", file=sys.stderr)
        return 1
    print(f"decision_ns = {delay * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
