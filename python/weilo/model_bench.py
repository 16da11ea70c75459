# ==============================================================================
# model_bench.py    Model figures from this corner's block simulations
# ==============================================================================
import sys

import numpy as np

from weilo import blocks, model


def converter_from(run, parameters, offset, noise, ktc):
    """The model of both sides, with the comparator's offset and noise.

    The comparator decides high when its input difference exceeds the offset
    that the sweep found, so the model adds that offset with its sign turned.
    """
    sides = {side: model.Side(caps=values["caps"], fixed=values["fixed"],
                              extra=tuple(values["sampled_charge"]))
             for side, values in parameters.items()}
    return model.Converter(p=sides["p"], n=sides["n"], vref=run.vref, offset=-offset,
                           noise_rms=noise, temperature=run.temp, ktc=ktc)


def write_data(run, result):
    np.savetxt(run.folder / "model_ramp.txt",
               np.column_stack([result.ramp, result.codes_untrimmed, result.codes_trimmed]),
               fmt=("%.7e", "%d", "%d"), header="vd_v code_untrimmed code_trimmed", comments="")
    np.savetxt(run.folder / "model_sine.txt",
               np.column_stack([np.arange(result.sine_codes.size), result.sine_codes]),
               fmt="%d", header="sample code", comments="")


def main():
    try:
        run = blocks.Run()
        parameters = blocks.sides(run)
        offset = blocks.comparator_offset(run)
        noise = blocks.comparator_noise(run)
    except blocks.SimulationError as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    converter = converter_from(run, parameters, offset, noise, ktc=True)
    result = model.characterise(converter, run.seed)
    write_data(run, result)

    print(f"dnl_untrimmed_lsb = {result.dnl_untrimmed:.4f}")
    print(f"dnl_trimmed_lsb = {result.dnl_trimmed:.4f}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"trim_msb = {result.trim_msb}")
    print(f"trim_msb1 = {result.trim_msb1}")
    print(f"offset_mv = {1e3 * offset + 0.0:.4f}".replace("-0.0000", "0.0000"))
    print(f"noise_mv = {1e3 * noise:.5f}")
    for side in "pn":
        values = parameters[side]
        print(f"fixed_{side}_ff = {1e15 * values['fixed']:.3f}")
        print(f"top_ground_{side}_ff = {1e15 * values['top_ground']:.3f}")
        print(f"front_{side}_ff = {1e15 * values['front']:.3f}")
        print(f"sampled_slope_{side}_ff = {1e15 * values['sampled_charge'][-2]:.3f}")
    print(f"gain_err_100_pct = {100 * model.residual_gain_error(converter, 4, 4):.4f}")
    print(f"trim: {result.note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
