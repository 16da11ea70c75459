# ==============================================================================
# post_power.py    Mean power of the supply, reference and clock sources
# ==============================================================================
import os
import sys
from pathlib import Path

from weilo.measure import MeasureError, crossings, mean_power, read_wrdata

# three whole conversions after the first, from the second rise of samp to the
# fifth, so the window follows the run and not a copy of the deck's timing
CONVERSIONS = 3

# source name, its voltage, its current (ngspice: positive into the source)
SOURCES = [("supply", "v(vdd)", "i(vdd)"),
           ("ref", "v(vrs)", "i(vrefs)"),
           ("clk", "v(cks)", "i(vclk)")]


def power_window(t, samp, vdd):
    rises = crossings(t, samp, vdd / 2, rising=True)
    if rises.size < CONVERSIONS + 2:
        raise MeasureError(f"{rises.size} rises of samp, {CONVERSIONS + 2} needed")
    return rises[1], rises[1 + CONVERSIONS]


def power_figures(path):
    names = ["time", "v(xadc.samp)"] + [name for _, v, i in SOURCES for name in (v, i)]
    columns = read_wrdata(path, names)
    start, stop = power_window(columns["time"], columns["v(xadc.samp)"],
                               float(columns["v(vdd)"].max()))
    figures = {}
    for label, voltage, current in SOURCES:
        watts = mean_power(columns["time"], columns[voltage], -columns[current], start, stop)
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
