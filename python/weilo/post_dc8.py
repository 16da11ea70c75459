# ==============================================================================
# post_dc8.py    Codes and error of the eight DC inputs
# ==============================================================================
import os
import sys
from pathlib import Path

from weilo.measure import MeasureError, max_code_error, read_wrdata, sample_codes

EXPECTED = [64, 200, 341, 490, 533, 682, 823, 960]
BITS = [f"v(d{bit})" for bit in range(9, -1, -1)]


def dc8_figures(path, vdd):
    columns = read_wrdata(path, ["time", "v(valid)"] + BITS)
    codes = sample_codes(columns["time"], columns["v(valid)"],
                         [columns[name] for name in BITS], vdd / 2)

    # one discarded conversion ahead of the eight
    if len(codes) != len(EXPECTED) + 1:
        raise MeasureError(f"{len(codes)} conversions, expected {len(EXPECTED) + 1}")
    codes = codes[1:]
    return codes, max_code_error(codes, EXPECTED)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        codes, error = dc8_figures(folder / "dc8.txt", vdd)
    except (KeyError, ValueError) as problem:
        print(f"dc8 post: {problem}", file=sys.stderr)
        return 1
    for want, code in zip(EXPECTED, codes):
        print(f"code_{want} = {code}")
    print(f"max_error_lsb = {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
