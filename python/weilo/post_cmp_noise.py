# ==============================================================================
# post_cmp_noise.py    Input-referred comparator noise estimate
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from weilo.measure import MeasureError, check_series, crossing_time, integrate_psd, read_wrdata

# the band must reach past the load pole, where the density has fallen away
ROLLOFF = 1e-4

# Only the latch's own devices are summed in the held run. The preamplifier's
# noise also reaches the held drains, but it is already counted once.
LATCH_PREFIX = "onoise.m.xcmp.xcore.xlatch."

# the held run must reach this many times 1/T past the integration window
BAND_OVER_WINDOW = 20
FINE_STEPS       = 20

DESCRIPTION = ("cmp_noise: noise_mv is an estimate from .noise, not a noise transient. "
               "Preamplifier: differential output noise with the latch in reset, integrated "
               "from 1 kHz past the load pole. Latch: its own devices' noise at the pair's "
               "drains, held at the supply with the clock high, referred to the latch input "
               "by the simulated transconductance and weighted by sinc^2(f T) of the "
               "simulated integration time T. Both are referred to the comparator input "
               "by the simulated preamplifier gain and added in power.")


# ------------------------------------------------------------------------------
# Preamplifier
# ------------------------------------------------------------------------------
def preamp_gain(path):
    columns = read_wrdata(path, ["frequency", "gain_out", "gain_in"])
    if columns["gain_in"][0] <= 0:
        raise MeasureError(f"{path}: no input signal")
    return float(columns["gain_out"][0] / columns["gain_in"][0])


def output_noise(path):
    """Rms output noise over the whole band, in volts."""
    columns = read_wrdata(path, ["frequency", "onoise_spectrum"])
    density = columns["onoise_spectrum"] ** 2
    if density[-1] > ROLLOFF * density.max():
        raise MeasureError(f"{path}: the noise density has not rolled off at "
                           f"{columns['frequency'][-1]:.3g} Hz")
    return integrate_psd(columns["frequency"], density)


# ------------------------------------------------------------------------------
# Latch
# ------------------------------------------------------------------------------
def integration_time(path):
    """From the clock's rise through half the supply until the outputs' common
    mode falls by one PMOS threshold."""
    columns = read_wrdata(path, ["time", "v(clk)", "v(vdd)", "out_cm", "v(vtp)"])
    t = columns["time"]
    supply = float(columns["v(vdd)"][0])
    level = float(columns["v(vtp)"][0])
    if not 0 < level < supply:
        raise MeasureError(f"{path}: end level {level:.4g} V lies outside the supply")
    if columns["out_cm"][0] < level:
        raise MeasureError(f"{path}: the latch outputs start below {level:.4g} V, not in reset")
    edge = crossing_time(t, columns["v(clk)"], supply / 2, rising=True)
    end = crossing_time(t, columns["out_cm"], level, rising=False, after=edge)
    return end - edge


def latch_density(path):
    """Frequency and the summed output density of the latch's devices, in V^2/Hz."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    header = path.read_text().split("\n", 1)[0].split()
    names = [name for name in header if name.lower().startswith(LATCH_PREFIX)]

    # each device's total is listed beside its parts, so only the parts count
    parts = [name for name in names
             if not any(other.startswith(name + ".") for other in names)]
    if not parts:
        raise MeasureError(f"{path}: no noise source of the latch")
    columns = read_wrdata(path, ["frequency"] + parts)
    density = sum(columns[name] ** 2 for name in parts)
    return columns["frequency"], density


def latch_gain(path):
    """Frequency and the held latch's gain from its input to the drain-current output."""
    columns = read_wrdata(path, ["frequency", "latch_out", "latch_in"])
    if np.any(columns["latch_in"] <= 0) or np.any(columns["latch_out"] <= 0):
        raise MeasureError(f"{path}: no signal through the held latch")
    return columns["frequency"], columns["latch_out"] / columns["latch_in"]


def windowed_noise(f, density, window):
    """Rms of a V^2/Hz density seen through an integration over `window` seconds.

    The weight is sinc^2(f T), whose noise bandwidth is 1/(2T). The density is
    interpolated on a fine grid, because the weight's lobes are narrower than a
    log grid's steps, and the part above the last point is added as a white tail.
    """
    f, density = check_series(f, density)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0) or np.any(density <= 0):
        raise MeasureError("frequency or density is not positive and increasing")
    if not np.isfinite(window) or window <= 0:
        raise MeasureError(f"integration time {window:g} s is not positive")
    if f[-1] < BAND_OVER_WINDOW / window:
        raise MeasureError(f"the density stops at {f[-1]:.3g} Hz, short of "
                           f"{BAND_OVER_WINDOW}/T = {BAND_OVER_WINDOW / window:.3g} Hz")

    corner = min(0.1 / window, f[-1])
    steps = int(np.ceil((f[-1] - corner) * window * FINE_STEPS)) + 1
    grid = np.union1d(np.geomspace(f[0], corner, 400), np.linspace(corner, f[-1], steps))
    fine = np.exp(np.interp(np.log(grid), np.log(f), np.log(density)))
    weighted = fine * np.sinc(grid * window) ** 2
    tail = density[-1] / (2 * np.pi ** 2 * window ** 2 * f[-1])
    return float(np.sqrt(np.trapezoid(weighted, grid) + tail))


def latch_input_noise(folder):
    """Rms latch noise at the latch input, in volts, and the integration time."""
    folder = Path(folder)
    window = integration_time(folder / "latch_tran.txt")
    f, density = latch_density(folder / "latch_noise.txt")
    gain_f, gain = latch_gain(folder / "latch_gain.txt")
    if gain_f.shape != f.shape or not np.allclose(gain_f, f, rtol=1e-6):
        raise MeasureError("the held latch's gain and noise are on different grids")
    return windowed_noise(f, density / gain ** 2, window), window


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
def noise_figures(folder):
    folder = Path(folder)
    gain = preamp_gain(folder / "cmp_noise_gain.txt")
    preamp = output_noise(folder / "cmp_noise.txt") / gain
    latch_input, window = latch_input_noise(folder)
    latch = latch_input / gain
    return {"preamp_gain": gain,
            "preamp_mv": 1e3 * preamp,
            "latch_input_mv": 1e3 * latch_input,
            "latch_integration_ps": 1e12 * window,
            "latch_mv": 1e3 * latch,
            "noise_mv": 1e3 * float(np.hypot(preamp, latch))}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = noise_figures(folder)
    except MeasureError as problem:
        print(f"cmp_noise post: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(DESCRIPTION)
    return 0


if __name__ == "__main__":
    sys.exit(main())
