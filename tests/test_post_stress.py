# ==============================================================================
# test_post_stress.py    Known-answer tests of the device voltage margins
# ==============================================================================
import numpy as np
import pytest

from weilo.measure import MeasureError
from weilo.post_stress import (CHAIN_PEAK, HELD_LIMIT, Device, chain_peaks, held_level, judge,
                               judged_codes, judged_window, peak_limit, read_raw, run_devices,
                               write_raw)
from weilo.stress_save import save_lines

NS = 1e-9
CELLS = """\
.subckt inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
XMN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
+ nf=1
.ends
.subckt thick_inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMN y a vss vss sky130_fd_pr__nfet_05v0_nvt L=0.9 W=1
.ends
.subckt buf a y vdd vss
x1 a m vdd vss thick_inv
x2 m y vdd vss inv
XC1 m vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
cw m vss 1f
.ends
"""
RUN = """\
buffer deck with a title line
.include cells.spice
vdd vdd 0 1.8
xb in out vdd 0 buf
.control
run
.endc
.end
"""


def device(name, kind, drain="d", gate="g", source="s", body="b"):
    return Device(name, kind, ("cell",), drain, gate, source, body)


def pulse(t, base, level, start, width, edge=0.1 * NS):
    """Trapezoid from base to level, flat for width after a rise of edge."""
    rise = np.clip((t - start) / edge, 0, 1)
    fall = np.clip((start + edge + width - t) / edge + 1, 0, 1)
    return base + (level - base) * np.minimum(rise, fall)


def grid(stop=20 * NS, points=20001):
    return np.linspace(0, stop, points)


# ------------------------------------------------------------------------------
# Held level and peak
# ------------------------------------------------------------------------------
def test_spike_on_plateau():
    t = grid()
    y = pulse(t, 0.0, 2.0, 5 * NS, 2 * NS) + pulse(t, 0.0, 0.3, 5.8 * NS, 0.5 * NS, 0.05 * NS)
    level, start = held_level(t, y)
    assert level == pytest.approx(2.0, abs=1e-6)
    assert 5.1 * NS - 1e-12 <= start <= 6.1 * NS + 1e-12
    assert y.max() == pytest.approx(2.3, abs=1e-6)


def test_triangle_held_between_samples():
    t = np.array([0, 10, 12, 14, 30]) * NS
    y = np.array([0.0, 0.0, 2.0, 0.0, 0.0])
    level, start = held_level(t, y)
    assert level == pytest.approx(1.5, abs=1e-9)
    assert start == pytest.approx(11.5 * NS, abs=1e-15)


def test_short_window_fails():
    with pytest.raises(MeasureError):
        held_level(np.array([0, 0.5]) * NS, np.array([1.0, 1.0]))


@pytest.mark.parametrize("first_high", [True, False])
def test_worst_of_two_devices(first_high):
    t = grid()
    high = pulse(t, 1.0, 2.2, 4 * NS, 0.3 * NS)
    low = pulse(t, 1.0, 2.0, 12 * NS, 3 * NS)
    columns = {"time": t, "g1": high if first_high else low, "g2": low if first_high else high,
               "s": np.zeros_like(t), "d": np.zeros_like(t), "b": np.zeros_like(t)}
    devices = [device("x1", "n", gate="g1"), device("x2", "n", gate="g2")]
    results = judge(devices, columns, 0, t[-1])
    peak_name = "x1" if first_high else "x2"
    held_name = "x2" if first_high else "x1"

    peak = results[("vgs", "peak")]
    assert peak.device == peak_name
    assert peak.value == pytest.approx(2.2, abs=1e-6)
    assert peak.instant == pytest.approx(4.2 * NS, abs=0.2 * NS)
    assert peak.over == {peak_name}
    assert peak.margin_mv == pytest.approx(1e3 * (peak_limit("vgs", "n") - 2.2), abs=1e-3)

    held = results[("vgs", "held")]
    assert held.device == held_name
    assert held.value == pytest.approx(2.0, abs=1e-6)
    assert held.margin_mv == pytest.approx(1e3 * (HELD_LIMIT["vgs"] - 2.0), abs=1e-3)
    assert 12 * NS <= held.instant <= 14.2 * NS
    assert held.over == {held_name}


def test_body_signs():
    t = grid()
    zero = np.zeros_like(t)
    columns = {"time": t, "vdd": np.full_like(t, 1.8), "low": zero - 0.4 * (t > 5 * NS),
               "high": 1.8 + 0.2 * (t > 5 * NS), "mid": np.full_like(t, 0.9)}
    nmos = device("xn", "n", drain="mid", gate="mid", source="low", body="0")
    pmos = device("xp", "p", drain="high", gate="mid", source="vdd", body="vdd")
    results = judge([nmos], columns, 0, t[-1])
    assert results[("vbs", "held")].value == pytest.approx(0.4, abs=1e-6)
    assert results[("vbs", "held")].margin_mv == pytest.approx(-100, abs=1e-3)
    results = judge([pmos], columns, 0, t[-1])
    assert results[("vbs", "held")].value == pytest.approx(0.2, abs=1e-6)
    assert results[("vbs", "held")].margin_mv == pytest.approx(-100, abs=1e-3)

    # the same nets reversed bias both junctions
    nmos = device("xn", "n", drain="mid", gate="mid", source="vdd", body="0")
    pmos = device("xp", "p", drain="mid", gate="mid", source="low", body="vdd")
    assert judge([nmos], columns, 0, t[-1])[("vbs", "peak")].value == pytest.approx(-0.9)
    assert judge([pmos], columns, 0, t[-1])[("vbs", "peak")].value == pytest.approx(-0.9)


def test_thick_oxide_limits():
    # 3 V across a 5 V native cascode is inside its range and far over a 1.8 V one
    t = grid()
    columns = {"time": t, "d": pulse(t, 0.0, 3.0, 4 * NS, 3 * NS), "g": np.full_like(t, 1.8),
               "s": np.zeros_like(t), "b": np.zeros_like(t) + 0.35 * (t > 10 * NS)}
    thick = judge([device("xt", "n5")], columns, 0, t[-1])
    thin = judge([device("xn", "n")], columns, 0, t[-1])
    assert thick[("vds", "peak")].margin_mv == pytest.approx(2500, abs=1e-3)
    assert thin[("vds", "peak")].margin_mv == pytest.approx(1e3 * (peak_limit("vds", "n") - 3.0), abs=1e-3)
    assert thin[("vds", "held")].over == {"xn"} and not thick[("vds", "held")].over

    # both keep 0.3 V of forward body bias
    assert thick[("vbs", "held")].margin_mv == pytest.approx(-50, abs=1e-3)
    assert thin[("vbs", "held")].margin_mv == pytest.approx(-50, abs=1e-3)


def test_peak_limits_not_below_held():
    for key, held in HELD_LIMIT.items():
        quantity, _, kind = key.partition("_")
        assert peak_limit(quantity, kind or "n") >= held
        if key in CHAIN_PEAK:
            assert peak_limit(quantity, kind or "n") >= CHAIN_PEAK[key]


def test_chain_peaks():
    t = grid()
    columns = {"time": t, "vdd": np.full_like(t, 1.95), "in": pulse(t, 0.0, 2.0, 8 * NS, 1 * NS),
               "out": pulse(t, 1.95, -0.05, 8 * NS, 1 * NS) + pulse(t, 0.0, 0.08, 2 * NS, 0.2 * NS)}
    nmos = device("xn", "n", drain="out", gate="in", source="0", body="0")
    pmos = device("xp", "p", drain="out", gate="in", source="vdd", body="vdd")
    peaks = chain_peaks([nmos, pmos], columns, 5 * NS)
    assert peaks["vgs"] == pytest.approx(2.0, abs=1e-6)
    assert peaks["vds"] == pytest.approx(2.0, abs=1e-6)
    assert peaks["vbs_n"] == pytest.approx(0.05, abs=1e-6)
    assert peaks["vbs_p"] == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(MeasureError, match="lacks a device kind"):
        chain_peaks([nmos], columns, 5 * NS)


def test_missing_net_fails():
    t = grid()
    columns = {"time": t, "g": np.ones_like(t), "d": np.ones_like(t), "s": np.zeros_like(t)}
    with pytest.raises(MeasureError, match="b was not saved"):
        judge([device("x1", "n")], columns, 0, t[-1])


# ------------------------------------------------------------------------------
# Judged window
# ------------------------------------------------------------------------------
def test_window_from_samp():
    t = np.linspace(0, 20, 2001)
    samp = ((t % 6) > 4).astype(float) * 1.8
    start, stop = judged_window(t, samp, 0.9)
    assert start == pytest.approx(4.005, abs=0.01)
    assert stop == pytest.approx(16.005, abs=0.01)


@pytest.mark.parametrize("stop", [8, 14])
def test_window_needs_two_conversions(stop):
    t = np.linspace(0, stop, 100 * stop + 1)
    with pytest.raises(MeasureError):
        judged_window(t, ((t % 6) > 4).astype(float) * 1.8, 0.9)


def outputs(codes, rises, t):
    """valid pulses of 1 unit after each rise, data bits holding each code until the next."""
    columns = {"time": t, "valid": np.zeros_like(t)}
    for rise in rises:
        columns["valid"] += 1.8 * ((t >= rise) & (t < rise + 1))
    for bit in range(10):
        level = np.zeros_like(t)
        for code, rise in zip(codes, rises):
            level = np.where(t >= rise, 1.8 * ((code >> bit) & 1), level)
        columns[f"d{bit}"] = level
    return columns


@pytest.mark.parametrize("high, low", [(1023, 0), (1021, 2)])
def test_judged_codes(high, low):
    t = np.linspace(0, 20, 20001)
    columns = outputs([0, high, low], [4.02, 10.01, 16.03], t)
    assert judged_codes(columns, 4.005, 16.005, 0.9) == [high, low]


@pytest.mark.parametrize("codes", [[0, 1023, 3], [0, 1020, 0], [1023, 0, 1023], [0, 511, 0]])
def test_wrong_codes_fail(codes):
    t = np.linspace(0, 20, 20001)
    with pytest.raises(MeasureError):
        judged_codes(outputs(codes, [4.02, 10.01, 16.03], t), 4.005, 16.005, 0.9)


def test_missing_output_fails():
    t = np.linspace(0, 20, 20001)
    columns = outputs([0, 1023, 0], [4.02, 10.01, 16.03], t)
    del columns["d3"]
    with pytest.raises(MeasureError):
        judged_codes(columns, 4.005, 16.005, 0.9)


# ------------------------------------------------------------------------------
# Netlist and raw file
# ------------------------------------------------------------------------------
def write_run(folder, cells=CELLS, run=RUN):
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(run)


def test_flattened_nets(tmp_path):
    write_run(tmp_path)
    devices, skipped = run_devices(tmp_path, tmp_path)
    found = {item.path: item for item in devices}
    assert sorted(found) == ["xb.x1.xmn", "xb.x1.xmp", "xb.x2.xmn", "xb.x2.xmp"]
    assert (found["xb.x1.xmp"].drain, found["xb.x1.xmp"].gate) == ("xb.m", "in")
    assert (found["xb.x2.xmn"].drain, found["xb.x2.xmn"].source) == ("out", "0")
    assert found["xb.x2.xmn"].kind == "n" and found["xb.x2.xmp"].kind == "p"
    assert found["xb.x1.xmn"].kind == "n5"
    assert found["xb.x2.xmn"].cells == ("buf", "inv")
    assert skipped == []


@pytest.mark.parametrize("line", ["q1 a b c npn", "x3 a b vdd vss sky130_fd_pr__nfet_g5v0d10v5"])
def test_unknown_device_fails(tmp_path, line):
    write_run(tmp_path, cells=CELLS.replace("cw m vss 1f", line))
    with pytest.raises(MeasureError, match="unknown device line"):
        run_devices(tmp_path, tmp_path)


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    with pytest.raises(MeasureError, match="no such netlist"):
        run_devices(tmp_path, tmp_path)


def test_raw_round_trip(tmp_path):
    t = grid(points=11)
    write_raw(tmp_path / "a.raw", {"time": t, "xb.m": t * 1e9})
    columns = read_raw(tmp_path / "a.raw")
    assert np.allclose(columns["xb.m"], t * 1e9)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_raw(tmp_path / "a.raw")


def test_garbled_raw_fails(tmp_path):
    t = grid(points=11)
    values = t * 1e9
    values[4] = np.nan
    write_raw(tmp_path / "a.raw", {"time": t, "xb.m": values})
    with pytest.raises(MeasureError, match="not finite"):
        read_raw(tmp_path / "a.raw")

    write_raw(tmp_path / "b.raw", {"time": t, "xb.m": t})
    text = (tmp_path / "b.raw").read_bytes().replace(b"No. Points: 11", b"No. Points: 1x")
    (tmp_path / "b.raw").write_bytes(text)
    with pytest.raises(MeasureError, match="garbled"):
        read_raw(tmp_path / "b.raw")


def test_save_list(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = tmp_path / "deck.sp"
    deck.write_text(RUN.replace(".include cells.spice", ".include save.spice"))
    lines = save_lines(deck, [tmp_path / "cells.spice"], tmp_path / "save.spice", tmp_path)
    saved = " ".join(lines[1:])
    for net in ("in", "out", "vdd", "xb.m", "xadc.samp"):
        assert f"v({net})" in saved
    assert "v(0)" not in saved
