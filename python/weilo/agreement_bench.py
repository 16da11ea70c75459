# ==============================================================================
# agreement_bench.py    Model codes against the transistor-level macro
# ==============================================================================
import re
import sys

import numpy as np

from weilo import blocks, model
from weilo.measure import MeasureError
from weilo.model_bench import converter_from
from weilo.post_dc8 import EXPECTED, dc8_figures


def trim_code(run, name):
    value = run.parameter(name, 4)
    if value != int(value) or not 0 <= value <= 7:
        raise blocks.SimulationError(f"{name} = {value} is not a trim code 0 to 7")
    return int(value)


def transistor_codes(run, trims):
    """The eight DC codes of dc8's deck at the given trim codes."""
    body = blocks.deck_body(blocks.ROOT / "benches/dc8.sp")
    for name, code in zip(("trim_msb", "trim_msb1"), trims):
        body, count = re.subn(rf"^\.param {name}\s*=\s*\d+\s*$", f".param {name} = {code}",
                              body, flags=re.MULTILINE)
        if count != 1:
            raise blocks.SimulationError(f"dc8 deck: no single .param {name} line")
    blocks.ngspice(run, "dc8", blocks.compose(run, "eight DC inputs", body))
    try:
        codes, _ = dc8_figures(run.folder / "dc8.txt", run.vdd)
    except MeasureError as problem:
        raise blocks.SimulationError(f"dc8: {problem}") from None
    return np.array(codes)


def transistor_gain_error(run):
    """dac_gain's residual gain error at trim code 100, in %."""
    output = blocks.ngspice(run, "dac_gain", blocks.compose(
        run, "residual gain error", blocks.deck_body(blocks.ROOT / "benches/dac_gain.sp")))
    return blocks.printed(output, ["gain_err_100_pct"], "dac_gain")["gain_err_100_pct"]


def main():
    try:
        run = blocks.Run()
        trims = (trim_code(run, "trim_msb"), trim_code(run, "trim_msb1"))
        parameters = blocks.sides(run)
        converter = converter_from(run, parameters, offset=blocks.comparator_offset(run),
                                   noise=0.0, ktc=False)
        measured = transistor_gain_error(run)
        codes = transistor_codes(run, trims)
    except blocks.SimulationError as problem:
        print(f"agreement: {problem}", file=sys.stderr)
        return 1

    lsb = 2 * run.vref / model.CODES
    vd = (np.array(EXPECTED) - 511.5) * lsb
    predicted = model.convert(converter, blocks.VCM + vd / 2, blocks.VCM - vd / 2,
                              trims[0], trims[1], np.random.default_rng(run.seed))
    for want, code, guess in zip(EXPECTED, codes, predicted):
        print(f"code_{want} = {code}")
        print(f"model_{want} = {guess}")
    print(f"max_code_diff_lsb = {int(np.max(np.abs(predicted - codes)))}")

    modelled = 100 * model.residual_gain_error(converter, 4, 4)
    print(f"gain_err_100_pct = {measured:.4f}")
    print(f"model_gain_err_100_pct = {modelled:.4f}")
    print(f"gain_err_diff_pct = {modelled - measured:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
