# ==============================================================================
# plots.py    Datasheet plots from power and model runs
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from weilo import linearity
from weilo.measure import MeasureError, crossings, read_wrdata

SIZE_IN    = (6.0, 3.5)
DPI        = 100
CODES      = 1024
RATE_SPS   = 200e3
FULL_SCALE = CODES / 2

POWER_COLUMNS = ["time", "v(xadc.top_p)", "v(xadc.top_n)", "v(xadc.samp)", "v(xadc.cmp_clk)",
                 "v(vdd)"]
RAMP_COLUMNS  = ["vd_v", "code_untrimmed", "code_trimmed"]
SINE_COLUMNS  = ["sample", "code"]


class PlotError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def read_columns(path, names):
    try:
        return read_wrdata(path, names)
    except MeasureError as problem:
        raise PlotError(str(problem)) from None


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# One conversion from the power bench
# ------------------------------------------------------------------------------
def plot_conversion(run, target):
    columns = read_columns(Path(run) / "power.txt", POWER_COLUMNS)
    t = columns["time"]
    half = 0.5 * np.median(columns["v(vdd)"])
    samples = crossings(t, columns["v(xadc.samp)"], half, rising=True)
    if samples.size < 3:
        raise PlotError(f"{run}: fewer than three sampling phases in power.txt")

    # the second whole conversion in the file, from samp rising to samp rising
    start, stop = samples[1], samples[2]
    window = (t >= start) & (t <= stop)
    time_us = (t[window] - start) * 1e6
    top_p = columns["v(xadc.top_p)"][window]
    top_n = columns["v(xadc.top_n)"][window]
    samp = columns["v(xadc.samp)"][window] > half
    latches = crossings(t, columns["v(xadc.cmp_clk)"], half, rising=True)
    latches = (latches[(latches > start) & (latches < stop)] - start) * 1e6

    figure, (plates, difference) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN)
    plates.plot(time_us, top_p, label="top_p", lw=1.0)
    plates.plot(time_us, top_n, label="top_n", lw=1.0)
    plates.set_ylabel("V")
    plates.legend(loc="upper right", fontsize=8, ncol=2)
    difference.plot(time_us, (top_p - top_n) * 1e3, color="black", lw=1.0)
    difference.set_ylabel("top_p - top_n (mV)")
    difference.set_xlabel(f"time from samp rising (us), conversion at {start * 1e6:.2f} us")
    for axes in (plates, difference):
        axes.fill_between(time_us, 0, 1, where=samp, transform=axes.get_xaxis_transform(),
                          color="0.9", lw=0)
        for edge in latches:
            axes.axvline(edge, color="0.6", lw=0.5, ls=":")
        axes.grid(alpha=0.3, lw=0.5)
    plates.set_title(f"power bench, {Path(run).name}, input at code 341 "
                     "(shaded: samp, dotted: cmp_clk rising)", fontsize=8)
    save(figure, target)


# ------------------------------------------------------------------------------
# Code density of the model's ramp
# ------------------------------------------------------------------------------
def density_dnl(codes):
    try:
        dnl = linearity.dnl(codes)
    except linearity.LinearityError as problem:
        raise PlotError(str(problem)) from None
    return np.arange(1, CODES - 1), dnl[1:-1]


def plot_dnl(run, target):
    columns = read_columns(Path(run) / "model_ramp.txt", RAMP_COLUMNS)
    figure, axes = plt.subplots(2, 1, sharex=True, sharey=True, figsize=SIZE_IN)
    for ax, name, label in ((axes[0], "code_untrimmed", "untrimmed"),
                            (axes[1], "code_trimmed", "trimmed")):
        code, dnl = density_dnl(columns[name])
        ax.plot(code, dnl, lw=0.6, color="black")
        ax.axhline(0.5, color="red", lw=0.5, ls="--")
        ax.axhline(-0.5, color="red", lw=0.5, ls="--")
        ax.set_ylabel(f"DNL {label} (LSB)", fontsize=8)
        ax.grid(alpha=0.3, lw=0.5)
    axes[1].set_xlabel("code")
    axes[1].set_xlim(0, CODES - 1)
    axes[0].set_title(f"model, ramp code density, {Path(run).name}", fontsize=8)
    save(figure, target)


# ------------------------------------------------------------------------------
# Spectrum of the model's sine
# ------------------------------------------------------------------------------
def plot_spectrum(run, target):
    columns = read_columns(Path(run) / "model_sine.txt", SINE_COLUMNS)
    code = columns["code"]
    if code.size < 64:
        raise PlotError(f"{run}: model_sine.txt holds too few samples")

    # coherent record, so no window
    spectrum = np.fft.rfft(code - code.mean()) / (code.size / 2)
    level_db = 20 * np.log10(np.maximum(np.abs(spectrum), 1e-12) / FULL_SCALE)
    frequency_khz = np.arange(level_db.size) * RATE_SPS / code.size / 1e3

    figure, axes = plt.subplots(figsize=SIZE_IN)
    axes.semilogx(frequency_khz[1:], level_db[1:], lw=0.5, color="black")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_xlim(frequency_khz[1], RATE_SPS / 2e3)
    axes.set_ylim(-140, 5)
    axes.grid(alpha=0.3, lw=0.5)
    axes.set_title(f"model, {code.size} samples, {Path(run).name}", fontsize=8)
    save(figure, target)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from run folders.")
    parser.add_argument("--power", help="run folder of the power bench (power.txt)")
    parser.add_argument("--model", help="run folder of the model bench (model_ramp.txt, model_sine.txt)")
    parser.add_argument("out", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    if not (arguments.power or arguments.model):
        parser.error("give --power, --model or both")

    out = Path(arguments.out)
    jobs = []
    if arguments.power:
        jobs.append((plot_conversion, arguments.power, out / "conversion.png"))
    if arguments.model:
        jobs.append((plot_dnl, arguments.model, out / "dnl.png"))
        jobs.append((plot_spectrum, arguments.model, out / "spectrum.png"))

    failed = 0
    for plot, run, target in jobs:
        try:
            plot(run, target)
        except PlotError as problem:
            print(f"plots: {problem}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
