#!/usr/bin/env python3
# ==============================================================================
# array_plan.py    Piece sizes and placement of cdac_array
# ==============================================================================
# Run from the project's root: python3 layout/array_plan.py

import math
import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Kit MIM model at tt and the array grid
# ------------------------------------------------------------------------------
CAP_AREA_FF  = 2.0          # fF/um2, cap_mim_m3_1 at tt
CAP_DW_UM    = 0.15         # width and length grow by this in the model
UNIT_UM      = 5.0
PITCH_UM     = 7.5
HALF_SPAN    = 11           # active slots run from -11 to 11 in x and y
GRID_UM      = 0.005
CAPM_MIN_UM  = 1.0

# Worth of each gain unit in Cu at tt, MIM pieces and metal plate together. It
# is set from dac_gain and is the only number to change when the gain units are
# sized again.
GAIN_UNIT_CU = 1.291

# Capacitance of each metal plate from top to its g net in Magic's extraction.
# The plate does not follow the MIM corner, so it is drawn outside the grid and
# only the rest of the gain unit is made of MIM pieces.
GAIN_METAL_FF = 50.6

TRIM_UM = {"2": 2.42, "1": 1.67, "0": 1.14}

ROOT = Path(__file__).resolve().parent.parent
PLACE_FILE = ROOT / "layout" / "cdac_array.place"
SCHEMATIC_FILE = ROOT / "cells" / "cdac_array.sch"

PORTS = ["top", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bt",
         "t8_2", "t8_1", "t8_0", "t7_2", "t7_1", "t7_0", "g8", "g7", "vss"]


def cap_ff(width, length):
    return CAP_AREA_FF * (width + CAP_DW_UM) * (length + CAP_DW_UM)


def square_for(target_ff):
    side = math.sqrt(target_ff / CAP_AREA_FF) - CAP_DW_UM
    return round(side / GRID_UM) * GRID_UM


# ------------------------------------------------------------------------------
# Piece sizes
# ------------------------------------------------------------------------------
def pieces():
    """Return {net: [(side_um, count), ...]} for every active piece."""
    unit_ff = cap_ff(UNIT_UM, UNIT_UM)
    mim_cu = GAIN_UNIT_CU - GAIN_METAL_FF / unit_ff
    gain_count = 2 * math.ceil(mim_cu / 2)
    gain_side = square_for(mim_cu * unit_ff / gain_count)
    if gain_side > UNIT_UM:
        sys.exit("gain piece larger than a unit")
    if gain_side < CAPM_MIN_UM:
        sys.exit(f"gain piece of {gain_side:.3f} um is under the kit's minimum capm")
    gain_ff = gain_count * cap_ff(gain_side, gain_side) + GAIN_METAL_FF
    trim_ff = cap_ff(TRIM_UM["2"], TRIM_UM["2"])

    table = {}
    for bit, weight in (("8", 256), ("7", 128)):
        rest_ff = weight * unit_ff - gain_ff - trim_ff
        full = math.floor(rest_ff / unit_ff)
        filler_side = square_for(rest_ff - full * unit_ff)
        if filler_side < CAPM_MIN_UM:
            sys.exit(f"b{bit} filler of {filler_side:.3f} um is under the kit's minimum capm")
        table["b" + bit] = [(UNIT_UM, full), (filler_side, 1)]
        table["g" + bit] = [(gain_side, gain_count)]
        for step, side in TRIM_UM.items():
            table[f"t{bit}_{step}"] = [(side, 1)]
    for bit in range(6, -1, -1):
        table[f"b{bit}"] = [(UNIT_UM, 2 ** bit)]
    table["bt"] = [(UNIT_UM, 1)]
    return table


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
def mirror(slot):
    return (-slot[0], -slot[1])


def placement(table):
    """Return {(column, row): (net, side_um)} over the active grid and ring."""
    edge = HALF_SPAN
    place = {}

    def pair(slot, first, second):
        for where, what in ((slot, first), (mirror(slot), second)):
            if where in place:
                sys.exit(f"slot {where} used twice")
            place[where] = what

    def nearest_free():
        free = [(column, row)
                for row in range(0, edge + 1)
                for column in range(-edge, edge + 1)
                if (row > 0 or column > 0) and (column, row) not in place]
        return min(free, key=lambda slot: (slot[0] ** 2 + slot[1] ** 2, slot[1], slot[0]))

    # centre: single pieces beside their like-sized partners
    place[(0, 0)] = ("b0", UNIT_UM)
    pair((1, 0), ("b8", table["b8"][1][0]), ("b7", table["b7"][1][0]))
    for slot, step in (((0, 1), "2"), ((1, 1), "1"), ((-1, 1), "0")):
        side = TRIM_UM[step]
        pair(slot, (f"t8_{step}", side), (f"t7_{step}", side))

    # an odd unit of a capacitor faces a dummy
    units = {net: groups[0][1] for net, groups in table.items()
             if groups[0][0] == UNIT_UM and net != "b0"}
    for net, count in units.items():
        if count % 2:
            pair(nearest_free(), (net, UNIT_UM), ("vss", UNIT_UM))
            units[net] -= 1

    # gain pieces, then b1 and b2, in pairs nearest the centre
    gain_side, gain_count = table["g8"][0]
    for _ in range(gain_count // 2):
        for net in ("g8", "g7"):
            pair(nearest_free(), (net, gain_side), (net, gain_side))
    for net in ("b1", "b2"):
        for _ in range(units.pop(net) // 2):
            pair(nearest_free(), (net, UNIT_UM), (net, UNIT_UM))

    # spare slots at the ends of the outer columns first, where no strap runs
    wanted = {net: units[net] // 2 for net in ("b8", "b7", "b6", "b5", "b4", "b3")}
    free = [(column, row)
            for row in range(0, edge + 1)
            for column in range(-edge, edge + 1)
            if (row > 0 or column > 0) and (column, row) not in place]
    spare = len(free) - sum(wanted.values())
    if spare < 0:
        sys.exit(f"{-spare} pairs of slots short")
    preferred = [(edge, edge), (-edge, edge), (edge - 1, edge), (1 - edge, edge)]
    free.sort(key=lambda slot: (slot not in preferred, -(slot[0] ** 2 + slot[1] ** 2)))
    for slot in free[:spare]:
        pair(slot, ("vss", UNIT_UM), ("vss", UNIT_UM))
    free = sorted(free[spare:], key=lambda slot: (slot[1], slot[0]))

    # the rest spread evenly: each slot goes to the capacitor furthest behind
    given = dict.fromkeys(wanted, 0)
    for index, slot in enumerate(free, start=1):
        net = max(wanted, key=lambda name: wanted[name] * index / len(free) - given[name])
        given[net] += 1
        pair(slot, (net, UNIT_UM), (net, UNIT_UM))

    # ring of dummies
    ring = edge + 1
    for column in range(-ring, ring + 1):
        for row in range(-ring, ring + 1):
            if max(abs(column), abs(row)) == ring:
                place[(column, row)] = ("vss", UNIT_UM)
    return place


def check(table, place):
    drawn = {}
    for net, side in place.values():
        drawn[(net, side)] = drawn.get((net, side), 0) + 1
    for net, groups in table.items():
        for side, count in groups:
            if drawn.get((net, side), 0) != count:
                sys.exit(f"{net}: {drawn.get((net, side), 0)} pieces of {side} um drawn, {count} planned")


# ------------------------------------------------------------------------------
# Output files
# ------------------------------------------------------------------------------
def write_place(place):
    rule = "# " + "=" * 78
    lines = [
        rule,
        "# cdac_array.place    Slot, net and capm side of every piece",
        rule,
        "# Generated by layout/array_plan.py. Edit that script, not this file.",
        f"# pitch {PITCH_UM} um, unit {UNIT_UM} um, columns and rows from "
        f"{-HALF_SPAN - 1} to {HALF_SPAN + 1}",
        "# column  row  net     side_um",
    ]
    for (column, row), (net, side) in sorted(place.items(), key=lambda item: (-item[0][1], item[0][0])):
        lines.append(f"{column:8d} {row:4d}  {net:<7s} {side:.3f}")
    PLACE_FILE.write_text("\n".join(lines) + "\n")


def write_schematic(table):
    text = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        "T {cdac_array.sch    One side of the capacitor array} -200 -760 0 0 0.3 0.3 {}",
        "T {Generated by layout/array_plan.py, which also writes the layout's placement table.} "
        "-200 -720 0 0 0.25 0.25 {}",
    ]
    for index, port in enumerate(PORTS):
        text.append(f"C {{iopin.sym}} -180 {-640 + 25 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    unit_ff = cap_ff(UNIT_UM, UNIT_UM)
    label = 1
    x_position = 200
    for net, groups in table.items():
        for index, (side, count) in enumerate(groups):
            name = f"C{net.upper()}" + ("" if index == 0 else "F")
            text.append(
                f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x_position} -400 0 0 "
                f"{{name={name} model=cap_mim_m3_1 W={side:.3f} L={side:.3f} MF={count} spiceprefix=X\n"
                f'format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}}')
            text.append(f"C {{lab_pin.sym}} {x_position} -430 0 0 {{name=l{label} sig_type=std_logic lab=top}}")
            text.append(f"C {{lab_pin.sym}} {x_position} -370 0 0 "
                        f"{{name=l{label + 1} sig_type=std_logic lab={net}}}")
            worth = count * cap_ff(side, side) / unit_ff
            text.append(f"T {{{worth:.4f} Cu}} {x_position - 30} -340 0 0 0.2 0.2 {{}}")
            label += 2
            x_position += 160
    text.append("T {mult carries the unit count into the kit's mismatch term, which the symbol does not write.} "
                "-200 -120 0 0 0.25 0.25 {}")
    text.append(f"T {{g8 and g7 each also get {GAIN_METAL_FF:g} fF to top from a metal plate, which is wiring "
                f"and not drawn here.}} -200 -90 0 0 0.25 0.25 {{}}")
    SCHEMATIC_FILE.write_text("\n".join(text) + "\n")


def main():
    table = pieces()
    place = placement(table)
    check(table, place)
    write_place(place)
    write_schematic(table)

    unit_ff = cap_ff(UNIT_UM, UNIT_UM)
    metal_cu = GAIN_METAL_FF / unit_ff
    for net, groups in table.items():
        worth = sum(count * cap_ff(side, side) for side, count in groups) / unit_ff
        sizes = ", ".join(f"{count} x {side:.3f} um" for side, count in groups)
        if net.startswith("g"):
            worth += metal_cu
            sizes += f", metal plate of {metal_cu:.4f} Cu"
        print(f"{net:5s} {worth:9.4f} Cu   {sizes}")
    for bit, weight in (("8", 256), ("7", 128)):
        total = sum(sum(count * cap_ff(side, side) for side, count in table[net])
                    for net in ("b" + bit, "g" + bit, f"t{bit}_2")) / unit_ff + metal_cu
        print(f"b{bit} + g{bit} + t{bit}_2 = {total:.4f} Cu (target {weight})")


if __name__ == "__main__":
    main()
