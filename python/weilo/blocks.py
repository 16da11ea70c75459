# ==============================================================================
# blocks.py    Block simulations that feed the converter model
# ==============================================================================
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from weilo.measure import MeasureError, read_wrdata
from weilo.post_cmp_noise import noise_figures
from weilo.post_cmp_offset import offset_figures

ROOT = Path(__file__).resolve().parents[2]
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

NODES = ("b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bt",
         "t8_2", "t8_1", "t8_0", "t7_2", "t7_1", "t7_0", "g8", "g7")

# the estimated run from the top strap's bus to the switch and comparator
TOP_WIRE = 10e-15

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run environment
# ------------------------------------------------------------------------------
class Run:
    """One corner and sample of a command bench, as signoff sets it up."""

    def __init__(self, environ=os.environ):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.corner = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vref = float(environ["SIGNOFF_VREF"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.pdk = Path(environ["PDK_ROOT"])
        except (KeyError, ValueError) as problem:
            raise SimulationError(f"run environment incomplete: {problem}") from None
        seed = environ.get("SIGNOFF_SEED")
        self.seed = int(seed) if seed else 0
        self.environ = environ
        for path in (self.header, self.netlist, self.pdk / STANDARD_CELLS):
            if not path.is_file():
                raise SimulationError(f"missing {path}")

    def parameter(self, name, default):
        value = self.environ.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            return default
        try:
            return float(value)
        except ValueError:
            raise SimulationError(f"run parameter {name} = {value!r} is not a number") from None


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
def compose(run, title, body):
    """A deck with the run's models, parameters and cells ahead of the body."""
    body = body.replace("$ROOT", str(ROOT))
    return "\n".join([f"* {title}",
                      f".include {run.header}",
                      f".include {run.netlist}",
                      f".include {run.pdk / STANDARD_CELLS}",
                      body])


def deck_body(path):
    """A bench deck without its title line."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SimulationError(f"empty deck {path}")
    return "\n".join(lines[1:])


def ngspice(run, name, text):
    """Runs one deck in the run folder and returns its log."""
    deck = run.folder / f"{name}.sp"
    log = run.folder / f"{name}.log"
    deck.write_text(text + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run.folder,
                            stdout=log.open("w"), stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    failed = [line for line in output.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
              or "simulation(s) aborted" in line or "doAnalyses" in line]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({detail}), see {log}")
    return output


def printed(output, names, deck):
    """Values of 'name = number' lines, each of which must appear once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", output, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"{deck}: {len(found)} values of {name} in the log")
        values[name] = float(found[0])
    return values


# ------------------------------------------------------------------------------
# Capacitor arrays of both sides
# ------------------------------------------------------------------------------
# The array bench's method on two instances of the extracted array, so that the
# sample's seed gives each side its own mismatch. Each AC run drives one plate
# of each side, and each top source's current gives that side's capacitance.
def array_deck(run):
    lines = [".param vref_dc = {vref}",
             "xarrp topp " + " ".join(f"p{node}" for node in NODES) + " 0  cdac_array",
             "xarrn topn " + " ".join(f"n{node}" for node in NODES) + " 0  cdac_array",
             "vtopp  topp  0  dc 0",
             "vtopn  topn  0  dc 0"]
    for side in "pn":
        lines += [f"v{side}{node:<5} {side}{node:<5} 0  dc {{vref_dc}} ac 0" for node in NODES]
    lines += [".control", "set num_threads=1"]
    for node in NODES:
        lines += [f"alter @vp{node}[acmag] = 1",
                  f"alter @vn{node}[acmag] = 1",
                  "ac lin 1 1e6 1e6",
                  f"let cp_{node} = imag(i(vtopp))/(2*pi*1e6)*1e15",
                  f"let cn_{node} = imag(i(vtopn))/(2*pi*1e6)*1e15",
                  f"print cp_{node}",
                  f"print cn_{node}",
                  f"alter @vp{node}[acmag] = 0",
                  f"alter @vn{node}[acmag] = 0"]
    lines += ["alter @vtopp[acmag] = 1",
              "alter @vtopn[acmag] = 1",
              "ac lin 1 1e6 1e6",
              "let cp_total = -imag(i(vtopp))/(2*pi*1e6)*1e15",
              "let cn_total = -imag(i(vtopn))/(2*pi*1e6)*1e15",
              "print cp_total",
              "print cn_total",
              ".endc", ".end"]
    return compose(run, "capacitor arrays of both sides", "\n".join(lines))


def array_capacitances(run):
    """Each plate's capacitance to its top plate, and the top plate's to ground, in F."""
    output = ngspice(run, "arrays", array_deck(run))
    names = [f"c{side}_{node}" for node in NODES + ("total",) for side in "pn"]
    values = printed(output, names, "arrays")
    sides = {side: {node: 1e-15 * values[f"c{side}_{node}"] for node in NODES} for side in "pn"}
    total = {side: 1e-15 * values[f"c{side}_total"] for side in "pn"}
    ground = {side: total[side] - sum(sides[side].values()) for side in "pn"}
    for side in "pn":
        if min(sides[side].values()) <= 0 or ground[side] <= 0:
            raise SimulationError(f"arrays: a non-positive capacitance on side {side}")
    return sides, ground


# ------------------------------------------------------------------------------
# Sample switch and comparator input on the top plates
# ------------------------------------------------------------------------------
# The switches are held open, their boot capacitors charged, with the latch in
# reset. Both top plates are ramped slowly in antiphase about the common mode,
# as the search moves them, and the charge
# that each source delivers is integrated. The preamplifier's Miller charge is
# then taken at its large-signal value, which saturates well inside the input
# range, not at the small-signal value of an AC run.
FRONT_SWING = 0.62
FRONT_DECK = """
.include $ROOT/netlist/comparator.spice
.param vcm = 1.10
.param swing = {swing}
vdd    vdd    0  {vdd}
vinp   vinp   0  {vcm}
vinn   vinn   0  {vcm}
vsamp  ssamp  0  0
rsamp  ssamp  samp  500
vclk   clk    0  0
xswp   vinp   topp  samp vdd 0  sample_switch
xswn   vinn   topn  samp vdd 0  sample_switch
xcmp   topp   topn  clk  dec vdd 0  comparator
cdec   dec    0  5f
vtopp  topp   0  pwl(0 {vcm-swing} 300n {vcm-swing} 2300n {vcm+swing})
vtopn  topn   0  pwl(0 {vcm+swing} 300n {vcm+swing} 2300n {vcm-swing})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-5
tran 1n 2300n 300n 1n
let charge_p = integ(-i(vtopp))
let charge_n = integ(-i(vtopn))
let top_p = v(topp)
let top_n = v(topn)
wrdata front.txt top_p charge_p top_n charge_n
.endc
.end
"""


def front_charge(run):
    """Charge of the switch and comparator on each top plate against its voltage."""
    body = FRONT_DECK.replace("{swing}", f"{FRONT_SWING}")
    ngspice(run, "front", compose(run, "switch and comparator on the top plates", body))
    try:
        columns = read_wrdata(run.folder / "front.txt", ["time", "top_p", "charge_p", "top_n", "charge_n"])
    except MeasureError as problem:
        raise SimulationError(f"front: {problem}") from None
    charge = {}
    for side in "pn":
        voltage = columns[f"top_{side}"]
        order = np.argsort(voltage, kind="stable")
        voltage = voltage[order]
        rising = np.concatenate(([True], np.diff(voltage) > 0))
        charge[side] = (voltage[rising], columns[f"charge_{side}"][order][rising])
        slope = np.polyfit(*charge[side], 1)[0]
        if not 0 < slope < 1e-12:
            raise SimulationError(f"front: {slope:.3g} F on side {side}, not a capacitance")
    return charge


# ------------------------------------------------------------------------------
# Comparator offset and noise from their own benches' decks
# ------------------------------------------------------------------------------
def comparator_offset(run):
    """The differential input, in V, at which the comparator's decision turns."""
    ngspice(run, "cmp_offset", compose(run, "comparator offset",
                                       deck_body(ROOT / "benches/cmp_offset.sp")))
    try:
        return 1e-3 * offset_figures(run.folder / "cmp_offset.txt")["offset_mv"]
    except MeasureError as problem:
        raise SimulationError(f"cmp_offset: {problem}") from None


def comparator_noise(run):
    """Input-referred noise of one decision, in V rms."""
    ngspice(run, "cmp_noise", compose(run, "comparator noise",
                                      deck_body(ROOT / "benches/cmp_noise.sp")))
    try:
        return 1e-3 * noise_figures(run.folder)["noise_mv"]
    except MeasureError as problem:
        raise SimulationError(f"cmp_noise: {problem}") from None


# ------------------------------------------------------------------------------
# Charge that the sample switches leave on the top plates
# ------------------------------------------------------------------------------
# Each period samples one differential input onto each side's whole array
# capacitance, opens the switches, and reads how far the held top plate moved.
# The switches hold for the first 100 ns, so that their boot capacitors are
# charged before the first sample.
# That step times the node's capacitance is the charge that the opening switch
# and the comparator input left behind, a function of the sampled input.
INJECTION_INPUTS = (-1.2, -0.8, -0.4, 0.0, 0.4, 0.8, 1.2)
INJECTION_PERIOD = 600e-9
INJECTION_OPEN = 400e-9
INJECTION_READ = 590e-9


def injection_deck(run, load):
    def ns(seconds):
        return f"{seconds * 1e9:.1f}n"

    samp = ["0 0", "100n 0", "101n {vdd}"]
    inputs = {"p": [], "n": []}
    previous = {}
    for index, vd in enumerate(INJECTION_INPUTS):
        start = index * INJECTION_PERIOD
        opened = start + INJECTION_OPEN
        samp += [f"{ns(opened)} {{vdd}}", f"{ns(opened + 1e-9)} 0",
                 f"{ns(start + INJECTION_PERIOD)} 0", f"{ns(start + INJECTION_PERIOD + 1e-9)} {{vdd}}"]
        for side, sign in (("p", 1), ("n", -1)):
            level = f"{{vcm{sign * vd / 2:+.4f}}}"
            if side in previous:
                inputs[side].append(f"{ns(start)} {previous[side]}")
            inputs[side].append(f"{ns(start + 1e-9)} {level}")
            previous[side] = level
    stop = len(INJECTION_INPUTS) * INJECTION_PERIOD
    lines = [".include $ROOT/netlist/comparator.spice",
             ".param vcm = 1.10",
             "vdd    vdd   0  {vdd}",
             "vsp    sgp   0  pwl(" + " ".join(inputs["p"]) + ")",
             "vsn    sgn   0  pwl(" + " ".join(inputs["n"]) + ")",
             "rsp    sgp   vinp  1k",
             "rsn    sgn   vinn  1k",
             "vsamp  ssamp 0  pwl(" + " ".join(samp) + ")",
             "rsamp  ssamp samp  500",
             "vclk   clk   0  0",
             "xswp   vinp  topp  samp vdd 0  sample_switch",
             "xswn   vinn  topn  samp vdd 0  sample_switch",
             "xcmp   topp  topn  clk  dec vdd 0  comparator",
             "cdec   dec   0  5f",
             f"cloadp topp  0  {load['p']:.6e}",
             f"cloadn topn  0  {load['n']:.6e}",
             f".tran 0.5n {ns(stop)}",
             ".control",
             "set num_threads=1",
             "run"]
    for index in range(len(INJECTION_INPUTS)):
        start = index * INJECTION_PERIOD
        for side in "pn":
            lines += [f"meas tran before_{side}{index} find v(top{side}) "
                      f"at={ns(start + INJECTION_OPEN - 2e-9)}",
                      f"meas tran after_{side}{index} find v(top{side}) "
                      f"at={ns(start + INJECTION_READ)}"]
    lines += [".endc", ".end"]
    return compose(run, "charge left by the sample switches", "\n".join(lines))


def injected_charge(run, load):
    """Charge, in C, left on each top plate against the sampled voltage, in V."""
    output = ngspice(run, "injection", injection_deck(run, load))
    names = [f"{moment}_{side}{index}" for index in range(len(INJECTION_INPUTS))
             for side in "pn" for moment in ("before", "after")]
    values = printed(output, names, "injection")
    charge = {}
    for side in "pn":
        sampled = [values[f"before_{side}{index}"] for index in range(len(INJECTION_INPUTS))]
        step = [values[f"after_{side}{index}"] - values[f"before_{side}{index}"]
                for index in range(len(INJECTION_INPUTS))]
        charge[side] = (sampled, [load[side] * value for value in step])
    return charge


# ------------------------------------------------------------------------------
# Both sides' parameters for the model
# ------------------------------------------------------------------------------
VCM = 1.10
SMALL_SIGNAL = 0.05


def extra_charge(voltage, charge, sampled, injected):
    """The front end's capacitance at the common mode, and the extra sampled charge.

    voltage and charge trace the front end's charge on a slow ramp, sampled and
    injected are the inputs of the injection run and the charge left at each.
    The extra charge is returned as cubic coefficients in the input less the
    common mode.
    """
    voltage = np.asarray(voltage, dtype=float)
    charge = np.asarray(charge, dtype=float)
    sampled = np.asarray(sampled, dtype=float)
    injected = np.asarray(injected, dtype=float)
    if voltage.size < 10 or voltage.shape != charge.shape or np.any(np.diff(voltage) <= 0):
        raise SimulationError("front: the ramp is not a rising series of points")
    if sampled.size < 4 or sampled.shape != injected.shape:
        raise SimulationError("injection: fewer than four sampled inputs")
    if sampled.min() < voltage[0] or sampled.max() > voltage[-1]:
        raise SimulationError("front: the ramp does not cover the sampled inputs")
    near = np.abs(voltage - VCM) < SMALL_SIGNAL
    if np.count_nonzero(near) < 5:
        raise SimulationError("front: too few points near the common mode")
    front = np.polyfit(voltage[near], charge[near], 1)[0]
    extra = (injected + np.interp(sampled, voltage, charge) - np.interp(VCM, voltage, charge)
             - front * (sampled - VCM))
    return front, np.polyfit(sampled - VCM, extra, 3)


def sides(run):
    """Capacitors, fixed capacitance and extra sampled charge of each side.

    The fixed capacitance is the top plate's to ground in the array, the wire
    estimate and the switch and comparator's capacitance at the common mode,
    where every decision is taken. The extra sampled charge is what the switch
    leaves when it opens plus the front end's large-signal charge beyond that
    capacitance.
    """
    caps, ground = array_capacitances(run)
    front = front_charge(run)
    load = {side: sum(caps[side].values()) + ground[side] + TOP_WIRE for side in "pn"}
    injected = injected_charge(run, load)

    result = {}
    for side in "pn":
        front_cap, coefficients = extra_charge(*front[side], *injected[side])
        result[side] = {"caps": caps[side],
                        "fixed": ground[side] + TOP_WIRE + front_cap,
                        "sampled_charge": coefficients,
                        "top_ground": ground[side],
                        "front": front_cap}
    return result
