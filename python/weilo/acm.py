# ==============================================================================
# acm.py    ACM inversion-level sizing of the preamplifier pair
# ==============================================================================
"""Sizes the nfet_01v8 input pair of the preamplifier with the ACM model.

The method is that of "A graphical tool for the design of MOS transistors in
analog circuits", sections 2.4 and 2.5. Run it with PYTHONPATH=python and
PDK_ROOT set: python3 -m weilo.acm
"""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from weilo.measure import MeasureError, read_wrdata

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
BOLTZMANN   = 1.380649e-23
CHARGE      = 1.602176634e-19
EPS_OX      = 3.9 * 8.8541878128e-12
TEMP_C      = 27.0
DRAIN_UA    = 6.7          # per side of the pair
GAIN        = 8.0
L_MAX_UM    = 0.5          # gate and Miller capacitance on the top plate
I_F_PAIR    = 8.0

# sweep devices: W/L = 10 at every length, pair length first
# The Early voltage of short devices does not scale with L, so the lengths
# bracket the pair's own and the affine fit is read at the pair's length.
SWEEP_LENGTHS_UM = (0.5, 0.35, 0.7)
SWEEP_RATIO      = 10.0
VDS_SWEEP        = 0.9      # pair drain-source voltage at the operating point

# strong-inversion window of the specific-current fit
FIT_I_F_LOW  = 1.0
FIT_I_F_HIGH = 30.0


def thermal_voltage(temp_c=TEMP_C):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# ------------------------------------------------------------------------------
# ACM relations
# ------------------------------------------------------------------------------
def gm_over_id(i_f, n, phi_t):
    return 2.0 / (n * phi_t * (1.0 + np.sqrt(1.0 + np.asarray(i_f, dtype=float))))


def ft_shape(i_f):
    """fT at fixed L, up to the factor mu phi_t / (pi L^2)."""
    return np.sqrt(1.0 + np.asarray(i_f, dtype=float)) - 1.0


def figure_of_merit(i_f):
    """(gm/ID)^2 fT at fixed L with n phi_t = 1, up to a constant."""
    return gm_over_id(i_f, 1.0, 1.0) ** 2 * ft_shape(i_f)


def best_inversion(low=0.01, high=1000.0, points=200001):
    grid = np.logspace(math.log10(low), math.log10(high), points)
    return float(grid[np.argmax(figure_of_merit(grid))])


def gate_voltage(i_f, n, vt0, phi_t):
    """Unified charge-control model, source at 0 V, saturation."""
    root = np.sqrt(1.0 + np.asarray(i_f, dtype=float))
    return vt0 + n * phi_t * (root - 2.0 + np.log(root - 1.0))


def specific_current_per_square(mobility, n, cox, phi_t):
    return mobility * cox * n * phi_t ** 2 / 2.0


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def _sweep(bias, drain, kind, least):
    """Checked arrays of one sweep: finite, long enough, bias increasing."""
    bias = np.asarray(bias, dtype=float)
    drain = np.asarray(drain, dtype=float)
    if bias.ndim != 1 or bias.shape != drain.shape or bias.size < least:
        raise MeasureError(f"{kind} sweep is missing or too short")
    if not (np.all(np.isfinite(bias)) and np.all(np.isfinite(drain))):
        raise MeasureError(f"{kind} sweep holds a value that is not finite")
    if np.any(np.diff(bias) <= 0):
        raise MeasureError(f"{kind} voltage is not increasing")
    return bias, drain


def fit_slope_and_specific_current(vg, drain, phi_t):
    """n from the weak-inversion peak of gm/ID, then I_S from the strong-inversion window."""
    vg, drain = _sweep(vg, drain, "gate", 20)
    if np.any(drain <= 0) or np.any(np.diff(drain) <= 0):
        raise MeasureError("drain current is not positive and increasing")

    ratio = np.gradient(np.log(drain), vg)
    n = 1.0 / (phi_t * ratio.max())
    if not 1.0 < n < 3.0:
        raise MeasureError(f"slope factor {n:.3f} is not physical")

    # invert gm/ID for i_f point by point
    root = 2.0 / (n * phi_t * ratio) - 1.0
    i_f = root ** 2 - 1.0
    # above the peak only: leakage flattens gm/ID again far below threshold
    above_peak = np.arange(vg.size) > np.argmax(ratio)
    window = above_peak & (i_f >= FIT_I_F_LOW) & (i_f <= FIT_I_F_HIGH) & (root > 1.0)
    if window.sum() < 5:
        raise MeasureError("too few points between i_f = 1 and 30")
    specific = float(np.exp(np.mean(np.log(drain[window] / i_f[window]))))
    return n, specific


def early_voltage(vds, drain, at=VDS_SWEEP):
    """V_A = ID/gds - VDS at one drain voltage."""
    vds, drain = _sweep(vds, drain, "drain", 10)
    if not vds[0] < at < vds[-1]:
        raise MeasureError(f"drain sweep does not span {at} V")
    conductance = np.interp(at, vds, np.gradient(drain, vds))
    current = np.interp(at, vds, drain)
    if current <= 0 or conductance <= 0:
        raise MeasureError("drain sweep has no positive current and conductance")
    return current / conductance - at


def fit_early_affine(lengths_um, early_volts):
    """Least-squares V_A(L) = a + b L, as (a in V, b in V/um)."""
    lengths = np.asarray(lengths_um, dtype=float)
    early = np.asarray(early_volts, dtype=float)
    if lengths.size < 2 or lengths.shape != early.shape:
        raise MeasureError("need an Early voltage at two lengths or more")
    if np.unique(lengths).size < 2:
        raise MeasureError("the lengths must differ")
    if np.any(early <= 0) or not np.all(np.isfinite(early)):
        raise MeasureError("Early voltage is not positive and finite")
    slope, intercept = np.polyfit(lengths, early, 1)
    return float(intercept), float(slope)


def early_at(length_um, intercept, slope):
    early = intercept + slope * length_um
    if early <= 0:
        raise MeasureError(f"the fitted Early voltage at {length_um} um is not positive")
    return early


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
def size_pair(n, mobility, early_volts, cox, phi_t, drain=DRAIN_UA * 1e-6,
              i_f=I_F_PAIR, length_um=L_MAX_UM, gain=GAIN):
    """W, L, gm and the load for the pair; W is rounded to 0.05 um.

    early_volts is the Early voltage at length_um.
    """
    sheet = specific_current_per_square(mobility, n, cox, phi_t)
    ratio = drain / (i_f * sheet)
    width_um = round(length_um * ratio / 0.05) * 0.05
    gm = float(gm_over_id(i_f, n, phi_t)) * drain
    ro = early_volts / drain
    load = 1.0 / (gm / gain - 1.0 / ro)
    return {"i_f": i_f, "w_um": width_um, "l_um": length_um, "gm_us": gm * 1e6,
            "gm_over_id": gm / drain, "ro_kohm": ro * 1e-3, "load_kohm": load * 1e-3,
            "is_sq_na": sheet * 1e9}


def predicted_gain(n, mobility, early_volts, cox, phi_t, width_um, length_um, drain, load):
    """Differential gain gm (R || ro) of a pair of given size, current and load."""
    sheet = specific_current_per_square(mobility, n, cox, phi_t)
    i_f = drain / (sheet * width_um / length_um)
    gm = float(gm_over_id(i_f, n, phi_t)) * drain
    ro = early_volts / drain
    return gm * load * ro / (load + ro)


# ------------------------------------------------------------------------------
# ngspice sweeps at tt
# ------------------------------------------------------------------------------
DEVICE = ("xm{index} d{index} g 0 0 sky130_fd_pr__nfet_01v8 W={w} L={l} nf=1"
          " ad={ad} as={ad} pd={pd} ps={pd}")


def _devices():
    lines = []
    for index, length in enumerate(SWEEP_LENGTHS_UM):
        width = SWEEP_RATIO * length
        area = round(width * 0.29, 4)
        perimeter = round(2 * (width + 0.29), 4)
        lines.append(DEVICE.format(index=index, w=width, l=length, ad=area, pd=perimeter))
    return lines


def _run(folder, name, body):
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    library = combined / "sky130.lib.spice"
    if not library.is_file():
        raise MeasureError(f"{library}: no such file")

    # the kit's init file selects the hsa compatibility mode, as sign-off does
    (folder / ".spiceinit").write_text((combined / "spinit").read_text())
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.lib {library} tt\n.temp {TEMP_C}\n" + body + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise MeasureError(f"ngspice failed on {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def run_sweeps(folder):
    folder = Path(folder)
    sources = [f"vd{index} d{index} 0 {VDS_SWEEP}" for index in range(len(SWEEP_LENGTHS_UM))]
    control = (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
               "dc vg 0 1.8 0.002\nwrdata idvg.txt i(vd0)\n"
               "op\nshowmod m.xm0.msky130_fd_pr__nfet_01v8 : toxe\n.endc")
    log = _run(folder, "idvg", "\n".join(_devices() + sources + ["vg g 0 0.7", control]))
    match = re.search(r"toxe\s+([0-9.eE+-]+)", log)
    if not match:
        raise MeasureError("no toxe in the model listing")
    toxe = float(match.group(1))
    columns = read_wrdata(folder / "idvg.txt", ["v-sweep", "i(vd0)"])
    return toxe, columns["v-sweep"], -columns["i(vd0)"]


def run_drain_sweeps(folder, vg):
    folder = Path(folder)
    count = len(SWEEP_LENGTHS_UM)
    # one drain source swept, the others follow it
    sources = ["vdd dd 0 0"] + [f"vd{index} dd d{index} 0" for index in range(count)]
    probes = " ".join(f"i(vd{index})" for index in range(count))
    control = (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
               f"dc vdd 0 1.8 0.005\nwrdata idvd.txt {probes}\n.endc")
    _run(folder, "idvd", "\n".join(_devices() + sources + [f"vg g 0 {vg:.5f}", control]))
    columns = read_wrdata(folder / "idvd.txt", ["v-sweep"] + probes.split())
    return columns["v-sweep"], [columns[f"i(vd{index})"] for index in range(count)]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def fit_device(folder):
    """n, mobility, Cox and the Early voltage at the pair's length, from sweeps at tt."""
    phi_t = thermal_voltage()
    toxe, vg, drain = run_sweeps(folder)
    n, specific = fit_slope_and_specific_current(vg, drain, phi_t)
    cox = EPS_OX / toxe
    sheet = specific / SWEEP_RATIO
    mobility = 2.0 * sheet / (cox * n * phi_t ** 2)

    # drain sweeps at the pair's inversion level
    vg_pair = float(np.interp(I_F_PAIR * specific, drain, vg))
    vds, currents = run_drain_sweeps(folder, vg_pair)
    early = [early_voltage(vds, current) for current in currents]
    intercept, slope = fit_early_affine(SWEEP_LENGTHS_UM, early)
    return {"phi_t": phi_t, "n": n, "mobility": mobility, "cox": cox, "sheet": sheet,
            "early": early, "early_intercept": intercept, "early_slope": slope,
            "early_pair": early_at(L_MAX_UM, intercept, slope)}


def main():
    try:
        with tempfile.TemporaryDirectory(prefix="acm_") as folder:
            device = fit_device(folder)
    except (MeasureError, OSError, subprocess.SubprocessError) as problem:
        print(f"acm: {problem}", file=sys.stderr)
        return 1

    best = best_inversion()
    sizes = size_pair(device["n"], device["mobility"], device["early_pair"], device["cox"],
                      device["phi_t"])
    print("# nfet_01v8 at tt, 27 C, VSB = 0, VDS = 0.9 V")
    print(f"n               = {device['n']:.4f}")
    print(f"mobility_cm2    = {device['mobility'] * 1e4:.2f}")
    print(f"cox_ff_um2      = {device['cox'] * 1e3:.3f}")
    print(f"is_sq_na        = {device['sheet'] * 1e9:.2f}")
    for length, volts in zip(SWEEP_LENGTHS_UM, device["early"]):
        label = f"early_v_l{length:g}"
        print(f"{label:<15} = {volts:.3f}")
    print(f"early_v_at_0um  = {device['early_intercept']:.3f}")
    print(f"early_v_per_um  = {device['early_slope']:.3f}")
    print(f"early_v_pair    = {device['early_pair']:.3f}")
    print(f"best_i_f        = {best:.3f}")
    print("# pair, per side")
    for name, value in sizes.items():
        print(f"{name:<15} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
