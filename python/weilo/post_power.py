# ==============================================================================
# post_power.py    Mean power of the supply, reference and clock sources
# ==============================================================================
import os
import sys
from pathlib import Path

from weilo.measure import mean_power, read_wrdata

TCLK = 1 / 2.4e6
# three whole conversions after the first, as the deck runs them
START = 3.5 * TCLK + 11 * TCLK
STOP = 3.5 * TCLK + 47 * TCLK

# source name, its voltage, its current (ngspice: positive into the source)
SOURCES = [("supply", "v(vdd)", "i(vdd)"),
           ("ref", "v(vrs)", "i(vrefs)"),
           ("clk", "v(cks)", "i(vclk)")]


def power_figures(path):
    names = ["time"] + [name for _, v, i in SOURCES for name in (v, i)]
    columns = read_wrdata(path, names)
    figures = {}
    for label, voltage, current in SOURCES:
        watts = mean_power(columns["time"], columns[voltage], -columns[current], START, STOP)
        figures[f"{label}_uw"] = watts * 1e6
    figures["total_uw"] = sum(figures.values())
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = power_figures(folder / "power.txt")
    except ValueError as problem:
        print(f"power post: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
