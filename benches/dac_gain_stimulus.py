# ==============================================================================
# dac_gain_stimulus.py    Types out the bit sources of dac_gain.sp
# ==============================================================================
"""Prints the fourteen bit-source PWL lines of benches/dac_gain.sp.

Each trim code (000, 100, 111) takes 4249 ns and steps the bits through the
states S (sampling code), H (code 960) and L (code 64). Paste the output over the
sources from vp8 to vnr7l in the deck.
"""

# state of each side's bits 8 to 0
P_SIDE = {"S": 0b100000000, "H": 0b000011111, "L": 0b111011111}
N_SIDE = {"S": 0b011111111, "H": 0b111100000, "L": 0b000100000}

TRIM_CODES = (0b000, 0b100, 0b111)
PERIOD_NS = 4249
STEPS_NS = ((0, "S"), (883, "H"), (1233, "S"), (2166, "L"), (2516, "S"),
            (3449, "H"), (3799, "L"), (4199, "S"))
POINTS_PER_LINE = 8


def bit(side, position):
    return lambda state, trim: (side[state] >> position) & 1


def trimmed(side, position, trim_bit):
    """A trim capacitor's input: its main bit AND its trim bit, as the logic gates it."""
    return lambda state, trim: ((side[state] >> position) & 1) & ((trim >> trim_bit) & 1)


# the low bits move together, and so do the two low trim bits of each bank
SOURCES = [("p8", bit(P_SIDE, 8)), ("p76", bit(P_SIDE, 7)), ("p40", bit(P_SIDE, 4)),
           ("n8", bit(N_SIDE, 8)), ("n76", bit(N_SIDE, 7)), ("n40", bit(N_SIDE, 4)),
           ("pr8h", trimmed(P_SIDE, 8, 2)), ("pr8l", trimmed(P_SIDE, 8, 1)),
           ("pr7h", trimmed(P_SIDE, 7, 2)), ("pr7l", trimmed(P_SIDE, 7, 1)),
           ("nr8h", trimmed(N_SIDE, 8, 2)), ("nr8l", trimmed(N_SIDE, 8, 1)),
           ("nr7h", trimmed(N_SIDE, 7, 2)), ("nr7l", trimmed(N_SIDE, 7, 1))]


def level(value):
    return "{vdd}" if value else "0"


def points(source):
    """PWL points with 1 ns edges wherever the level changes."""
    out = []
    previous = None
    for index, trim in enumerate(TRIM_CODES):
        for offset, state in STEPS_NS:
            value = source(state, trim)
            start = index * PERIOD_NS + offset
            if previous is None:
                out.append(f"0 {level(value)}")
            elif value != previous:
                out.append(f"{start}n {level(previous)}")
                out.append(f"{start + 1}n {level(value)}")
            previous = value
    return out


def source_lines(name, source):
    pairs = points(source)
    lines = []
    for first in range(0, len(pairs), POINTS_PER_LINE):
        chunk = " ".join(pairs[first:first + POINTS_PER_LINE])
        lines.append(f"v{name:<5} s{name:<5} 0 pwl({chunk}" if first == 0 else f"+ {chunk}")
    lines[-1] += ")"
    return lines


if __name__ == "__main__":
    for name, source in SOURCES:
        print("\n".join(source_lines(name, source)))
