# ==============================================================================
# test_acm_gain.py    ACM predicted gain against the simulated preamplifier
# ==============================================================================
import re
from pathlib import Path

import pytest

from weilo import acm
from weilo.measure import read_wrdata

ROOT      = Path(__file__).resolve().parents[1]
NETLISTS  = ROOT / "build" / "netlist"
# Tight enough to catch a factor of 2, and the 9 % low gain that the Early
# voltage fitted per unit length through the origin gives.
TOLERANCE = 0.07

# bias and preamplifier as comparator_core joins them, outputs on their own loads
BENCH = """
.include {netlists}/bias_mirror.spice
.include {netlists}/preamp.spice
vdd    vdd  0  1.8
vload  vdd  vddp  0
vsp    inp  0  dc 1.10 ac 0.5
vsn    inn  0  dc 1.10 ac 0.5 180
xbias  vbn vbc vbp vdd 0                  bias_mirror
xpre   inp inn outp outn vbn vbc vddp 0   preamp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a two-point sweep, because wrdata files need two rows
dc vdd 1.8 1.81 0.01
let side_current = i(vload)/2
let load_drop = v(vdd) - v(outp)
wrdata preamp_op.txt side_current load_drop
ac dec 1 1e3 1e4
let gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
wrdata preamp_ac.txt gain
.endc
"""


def pair_size(path):
    """W and L of the preamplifier pair from the built netlist, in um."""
    text = path.read_text()
    match = re.search(r"^XM1 .*\bL=([0-9.]+) W=([0-9.]+)", text, re.MULTILINE)
    assert match, f"{path}: no pair device XM1"
    return float(match.group(2)), float(match.group(1))


def simulated_preamp(folder):
    for name in ("bias_mirror.spice", "preamp.spice"):
        assert (NETLISTS / name).is_file(), f"{NETLISTS / name} is missing: run make netlists"
    acm._run(folder, "preamp", BENCH.format(netlists=NETLISTS))
    op = read_wrdata(folder / "preamp_op.txt", ["side_current", "load_drop"])
    ac = read_wrdata(folder / "preamp_ac.txt", ["frequency", "gain"])
    current = float(op["side_current"][0])
    return current, float(op["load_drop"][0]) / current, float(ac["gain"][0])


def test_predicted_gain_matches_the_preamplifier(tmp_path):
    device = acm.fit_device(tmp_path)
    width, length = pair_size(NETLISTS / "preamp.spice")
    assert length == pytest.approx(acm.L_MAX_UM)
    current, load, simulated = simulated_preamp(tmp_path)
    predicted = acm.predicted_gain(device["n"], device["mobility"], device["early_pair"],
                                   device["cox"], device["phi_t"], width, length, current, load)
    print(f"preamp at tt: {current * 1e6:.2f} uA a side, load {load * 1e-3:.1f} kOhm, "
          f"gain {simulated:.3f} simulated, {predicted:.3f} predicted")
    assert predicted == pytest.approx(simulated, rel=TOLERANCE)
