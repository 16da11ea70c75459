# ==============================================================================
# test_reduce_extraction.py    Merging of the array's unit capacitors
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("reduce_extraction",
                                              ROOT / "layout" / "reduce_extraction.py")
reduce_extraction = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reduce_extraction)

MIM = "sky130_fd_pr__cap_mim_m3_1"

FLAT = f"""* extracted
.subckt cell top b1 b0 vss
Cw0 b0 top 1.3e-15
X0 top b1 {MIM} l=5 w=5
X1 top b0 {MIM} l=5 w=5
X2 top b1 {MIM} l=5 w=5
X3 vss vss {MIM} l=5 w=5
X4 top b1 {MIM} l=1.9 w=1.9
Rsubstrate untied_substrate 0 1m
.ends cell
""".splitlines(keepends=True)


def instances(lines):
    return [line.split() for line in lines if line.startswith("XG")]


# ------------------------------------------------------------------------------
# Known netlist
# ------------------------------------------------------------------------------
def test_groups_merge_with_their_count():
    reduced, counts = reduce_extraction.reduce(FLAT)
    merged = {(fields[1], fields[2], fields[4]): fields[6:] for fields in instances(reduced)}
    assert merged[("top", "b1", "w=5")] == ["mf=2", "m=2", "mult=2"]
    assert merged[("top", "b0", "w=5")] == ["mf=1", "m=1", "mult=1"]
    assert merged[("top", "b1", "w=1.9")] == ["mf=1", "m=1", "mult=1"]
    assert counts == {"units": 5, "dummies": 1, "groups": 3, "merged_units": 4}


def test_dummies_go_and_other_lines_stay_inside_the_subcircuit():
    reduced, _ = reduce_extraction.reduce(FLAT)
    text = "".join(reduced)
    assert "vss vss" not in text
    assert "Cw0 b0 top 1.3e-15" in text
    assert text.index("XG") < text.index(".ends")
    reduce_extraction.check_totals(FLAT, reduced)


def test_totals_catch_a_lost_unit():
    reduced, _ = reduce_extraction.reduce(FLAT)
    spoiled = [line.replace("m=2 mult=2", "m=1 mult=1") for line in reduced]
    with pytest.raises(reduce_extraction.ReduceError):
        reduce_extraction.check_totals(FLAT, spoiled)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------
def test_other_instance_fails():
    garbled = FLAT[:3] + ["X9 a b sky130_fd_pr__nfet_01v8 l=0.15 w=1\n"] + FLAT[3:]
    with pytest.raises(reduce_extraction.ReduceError):
        reduce_extraction.reduce(garbled)


def test_unknown_parameter_fails():
    garbled = [line.replace("l=5 w=5", "l=5 w=5 mf=3", 1) for line in FLAT]
    with pytest.raises(reduce_extraction.ReduceError):
        reduce_extraction.reduce(garbled)


def test_missing_ends_fails():
    with pytest.raises(reduce_extraction.ReduceError):
        reduce_extraction.reduce(FLAT[:-1])


def test_no_capacitor_fails():
    with pytest.raises(reduce_extraction.ReduceError):
        reduce_extraction.reduce([line for line in FLAT if not line.startswith("X")])


def test_missing_file_fails(tmp_path):
    assert reduce_extraction.main(["reduce", str(tmp_path / "none.spice"),
                                   str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
