# ==============================================================================
# model.py    Charge model of the converter and its characterisation
# ==============================================================================
from dataclasses import dataclass, field

import numpy as np

from weilo import linearity, trim

NODES = ("b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bt",
         "t8_2", "t8_1", "t8_0", "t7_2", "t7_1", "t7_0", "g8", "g7")
GAIN_NODES = ("g8", "g7")

BITS          = 10
CODES         = 1 << BITS
VREF          = 1.2
COMMON_MODE   = 1.10
BOLTZMANN     = 1.380649e-23
MID_TRIM      = 4

RAMP_POINTS_PER_CODE = 64
RAMP_OVERRANGE       = 32
SINE_SAMPLES         = 8192
SINE_CYCLES          = 41
SINE_LEVEL_DBFS      = -1.0


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
@dataclass
class Side:
    """One side's capacitors and what its top plate holds besides them.

    extra is the charge, in C, that the opened switch and the front end's
    large-signal capacitance add at sampling beyond fixed times the input, as
    polynomial coefficients (highest power first) in the input less the common
    mode.
    """
    caps: dict
    fixed: float
    extra: tuple = ()

    def __post_init__(self):
        missing = set(NODES) - set(self.caps)
        extra = set(self.caps) - set(NODES)
        if missing or extra:
            raise ModelError(f"capacitor names differ from the array: missing {sorted(missing)}, "
                             f"unknown {sorted(extra)}")
        values = [self.caps[node] for node in NODES] + [self.fixed]
        if not all(np.isfinite(value) and value >= 0 for value in values):
            raise ModelError("every capacitance must be finite and not negative")

    @property
    def total(self):
        return sum(self.caps.values()) + self.fixed


@dataclass
class Converter:
    p: Side
    n: Side
    vref: float = VREF
    offset: float = 0.0
    noise_rms: float = 0.0
    temperature: float = 27.0
    ktc: bool = True


def ideal_side(unit, fixed, gain=None):
    """One side with exact weights at the mid trim codes.

    The disabled trims at the mid code (Cu/8 + Cu/16 of each capacitor) never
    switch, so they count as fixed capacitance. The default gain units take
    half of that sum each, which makes the transfer exact.
    """
    if gain is None:
        gain = (fixed + 0.375 * unit) / 2
    caps = {f"b{bit}": float(1 << bit) * unit for bit in range(7)}
    caps["b8"] = 255.75 * unit - gain
    caps["b7"] = 127.75 * unit - gain
    caps["bt"] = unit
    for bank in ("t8", "t7"):
        caps[f"{bank}_2"] = unit / 4
        caps[f"{bank}_1"] = unit / 8
        caps[f"{bank}_0"] = unit / 16
    caps["g8"] = gain
    caps["g7"] = gain
    return Side(caps, fixed)


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
def _check_trim(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= 7:
        raise ModelError(f"{name} must be an integer code 0 to 7, got {value!r}")
    return int(value)


def bottom_plates(bits, termination, trim_msb, trim_msb1, vref):
    """Bottom-plate voltage of every node of one side from its own bits."""
    volts = {f"b{bit}": vref * bits[:, bit] for bit in range(9)}
    volts["bt"] = vref * termination
    for position in range(3):
        volts[f"t8_{position}"] = vref * bits[:, 8] * ((trim_msb >> position) & 1)
        volts[f"t7_{position}"] = vref * bits[:, 7] * ((trim_msb1 >> position) & 1)
    volts["g8"] = vref * bits[:, 8]
    volts["g7"] = vref * bits[:, 7]
    return volts


def sampled_charge(side, top, vin, plates):
    """Top-plate charge frozen when the switch opens.

    The gain units' bottom plates follow the input, so they hold only the
    part of the charge that the kT/C noise puts across them.
    """
    charge = side.fixed * top
    if side.extra:
        charge = charge + np.polyval(side.extra, vin - COMMON_MODE)
    for node in NODES:
        bottom = vin if node in GAIN_NODES else plates[node]
        charge = charge + side.caps[node] * (top - bottom)
    return charge


def top_voltage(side, charge, plates):
    driven = sum(side.caps[node] * plates[node] for node in NODES)
    return (charge + driven) / side.total


def convert(converter, vinp, vinn, trim_msb, trim_msb1, rng):
    """Output codes for arrays of single-ended inputs, one conversion each."""
    trim_msb = _check_trim(trim_msb, "trim_msb")
    trim_msb1 = _check_trim(trim_msb1, "trim_msb1")
    vinp, vinn = np.broadcast_arrays(np.asarray(vinp, dtype=float), np.asarray(vinn, dtype=float))
    shape = vinp.shape
    vinp = vinp.ravel()
    vinn = vinn.ravel()
    if not (np.all(np.isfinite(vinp)) and np.all(np.isfinite(vinn))):
        raise ModelError("an input is not finite")
    count = vinp.size
    vref = converter.vref

    # sampling code
    dp = np.zeros((count, 9))
    dp[:, 8] = 1.0
    dpt = np.zeros(count)
    dnt = np.zeros(count)

    # charge at sampling, with kT/C on each top plate
    top_p = vinp.copy()
    top_n = vinn.copy()
    if converter.ktc:
        kelvin = converter.temperature + 273.15
        top_p += rng.normal(0.0, np.sqrt(BOLTZMANN * kelvin / converter.p.total), count)
        top_n += rng.normal(0.0, np.sqrt(BOLTZMANN * kelvin / converter.n.total), count)
    charge_p = sampled_charge(converter.p, top_p, vinp,
                              bottom_plates(dp, dpt, trim_msb, trim_msb1, vref))
    charge_n = sampled_charge(converter.n, top_n, vinn,
                              bottom_plates(1 - dp, dnt, trim_msb, trim_msb1, vref))

    # ten trials, gain units driven from the first
    for trial in range(1, 11):
        v_p = top_voltage(converter.p, charge_p, bottom_plates(dp, dpt, trim_msb, trim_msb1, vref))
        v_n = top_voltage(converter.n, charge_n, bottom_plates(1 - dp, dnt, trim_msb, trim_msb1, vref))
        difference = v_p - v_n + converter.offset
        if converter.noise_rms > 0:
            difference = difference + rng.normal(0.0, converter.noise_rms, count)
        dec = difference > 0
        if trial == 10:
            break

        bit = 9 - trial
        dp[:, bit] = ~dec
        if bit > 0:
            dp[:, bit - 1] = 1.0
        else:
            dpt[:] = 1.0

    # data = {dn[8:0], dec}
    weights = 1 << np.arange(1, 10)
    codes = ((1 - dp).astype(np.int64) @ weights) + dec.astype(np.int64)
    return codes.reshape(shape)


# ------------------------------------------------------------------------------
# Residual gain error
# ------------------------------------------------------------------------------
def residual_gain_error(converter, trim_msb, trim_msb1):
    """1 - a/b as dac_gain defines it, from the parameters alone.

    The input reaches the top plates with weight a = (Ct - Cgain + extra')/Ct
    and a code step with b = Cswitched/Ct, where Ct is a side's total, Cgain
    its gain units, Cswitched every capacitor that the search moves at these
    codes and extra' the chord of the extra sampled charge over the inputs
    that dac_gain samples (codes 64 and 960, 448 LSB either side of zero).
    Both sides are summed, as the differential top-plate voltage sums them.
    """
    half = 448 * converter.vref / CODES
    trim_msb = _check_trim(trim_msb, "trim_msb")
    trim_msb1 = _check_trim(trim_msb1, "trim_msb1")
    input_weight = 0.0
    step_weight = 0.0
    for side in (converter.p, converter.n):
        switched = sum(side.caps[f"b{bit}"] for bit in range(9)) + side.caps["bt"]
        switched += sum(side.caps[node] for node in GAIN_NODES)
        for position in range(3):
            switched += side.caps[f"t8_{position}"] * ((trim_msb >> position) & 1)
            switched += side.caps[f"t7_{position}"] * ((trim_msb1 >> position) & 1)
        slope = 0.0
        if side.extra:
            slope = (np.polyval(side.extra, half) - np.polyval(side.extra, -half)) / (2 * half)
        gain = sum(side.caps[node] for node in GAIN_NODES)
        input_weight += (side.total - gain + slope) / side.total
        step_weight += switched / side.total
    return 1 - input_weight / step_weight


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------
@dataclass
class Characterisation:
    dnl_untrimmed: float
    dnl_trimmed: float
    sndr_db: float
    sfdr_db: float
    trim_msb: int
    trim_msb1: int
    note: str
    ramp: np.ndarray = field(repr=False)
    codes_untrimmed: np.ndarray = field(repr=False)
    codes_trimmed: np.ndarray = field(repr=False)
    sine_codes: np.ndarray = field(repr=False)


def ramp_inputs(vref=VREF, points_per_code=RAMP_POINTS_PER_CODE):
    """Differential ramp over the whole range and 32 codes beyond each end.

    The overrange keeps both end codes in the ramp with a comparator offset of
    up to about 75 mV, six times the spread of the simulated offset.
    """
    lsb = 2 * vref / CODES
    steps = np.arange(points_per_code * (CODES + 2 * RAMP_OVERRANGE)) + 0.5
    return (steps / points_per_code - CODES / 2 - RAMP_OVERRANGE) * lsb


def sine_inputs(vref=VREF):
    amplitude = vref * 10 ** (SINE_LEVEL_DBFS / 20)
    phase = 2 * np.pi * SINE_CYCLES * np.arange(SINE_SAMPLES) / SINE_SAMPLES
    return amplitude * np.sin(phase)


def characterise(converter, seed):
    """DNL before and after trim, and SNDR and SFDR after trim, from one seed."""
    rng = np.random.default_rng(seed)
    ramp = ramp_inputs(converter.vref)

    def differential(vd, trim_msb, trim_msb1):
        return convert(converter, COMMON_MODE + vd / 2, COMMON_MODE - vd / 2,
                       trim_msb, trim_msb1, rng)

    codes_untrimmed = differential(ramp, MID_TRIM, MID_TRIM)
    choice = trim.choose(codes_untrimmed, MID_TRIM, MID_TRIM)
    codes_trimmed = differential(ramp, choice.trim_msb, choice.trim_msb1)
    sine_codes = differential(sine_inputs(converter.vref), choice.trim_msb, choice.trim_msb1)
    sndr, sfdr = linearity.sine_figures(sine_codes, SINE_CYCLES)

    return Characterisation(
        dnl_untrimmed=linearity.peak_dnl(codes_untrimmed),
        dnl_trimmed=linearity.peak_dnl(codes_trimmed),
        sndr_db=sndr,
        sfdr_db=sfdr,
        trim_msb=choice.trim_msb,
        trim_msb1=choice.trim_msb1,
        note=choice.note,
        ramp=ramp,
        codes_untrimmed=codes_untrimmed,
        codes_trimmed=codes_trimmed,
        sine_codes=sine_codes,
    )
