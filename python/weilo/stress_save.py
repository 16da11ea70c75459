# ==============================================================================
# stress_save.py    Save list of the stress bench from the netlists
# ==============================================================================
import argparse
import sys
from pathlib import Path

from weilo.post_stress import flatten, read_netlist, terminal_nets

WINDOW_NETS = ["xadc.samp"]
PER_LINE = 6


def save_lines(deck, cells, output, root):
    top, subckts, globals_ = read_netlist(deck, root, cells, leave_out=[output])
    devices, skipped = flatten(top, subckts, globals_)
    nets = sorted(set(terminal_nets(devices)) | set(WINDOW_NETS))
    lines = [f"* {len(devices)} MOSFETs of the analog cells, {len(nets)} nets,"
             f" {len(skipped)} standard cells left out"]
    for first in range(0, len(nets), PER_LINE):
        lines.append(".save " + " ".join(f"v({net})" for net in nets[first:first + PER_LINE]))
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()
    root = Path.cwd()
    output = Path(arguments.output)
    try:
        lines = save_lines(arguments.deck, arguments.cells, output, root)
    except (KeyError, ValueError) as problem:
        print(f"stress_save: {problem}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
