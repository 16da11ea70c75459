# ==============================================================================
# post_cmp_noise.py    Input-referred comparator noise estimate
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from weilo.measure import MeasureError, integrate_psd, read_wrdata

# The StrongARM's own noise is not simulated, because ngspice has no periodic
# noise analysis. It is taken as 1.0 mV rms at the latch input, about twice
# sqrt(kT/C) of its 10 fF integrating nodes with an integration gain near 1.
LATCH_NOISE_V = 1.0e-3

# the band must reach past the load pole, where the density has fallen away
ROLLOFF = 1e-4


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


def noise_figures(folder):
    folder = Path(folder)
    gain = preamp_gain(folder / "cmp_noise_gain.txt")
    preamp = output_noise(folder / "cmp_noise.txt") / gain
    latch = LATCH_NOISE_V / gain
    return {"preamp_gain": gain,
            "preamp_mv": 1e3 * preamp,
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
    print("cmp_noise: noise_mv is an estimate, the preamplifier's .noise plus an assumed latch noise")
    return 0


if __name__ == "__main__":
    sys.exit(main())
