"""INL of a chopped OSR-256 result over 90% of full scale, from the model with the corner's own terms.

Int1's op-amp over its output swing, Int2's, the comparator's offset and Int1's gain and offset
come from the corner's transistor benches; the reference drop of the mean reference current is
taken through the testbench's 50 Ohm. INL is the largest deviation from the line through the
results at -0.9 and +0.9 FS, in LSB of FS / 2^13 (14 bits) and FS / 2^14 (15 bits).
"""

import sys

import numpy as np

from . import model, parameters

COUNT = 256
POINTS = 1801


def write_deviations(path, inputs, deviation, ideal):
    """Deviation from the end-point line at every input, with the ideal modulator's beside it."""
    lines = ["input_fs,deviation_lsb14,ideal_lsb14"]
    lines += [f"{u / model.FULL_SCALE:.6f},{d / model.LSB14:.5f},{i / model.LSB14:.5f}"
              for u, d, i in zip(inputs, deviation, ideal)]
    path.write_text("\n".join(lines) + "\n")


def main():
    run = parameters.Run.from_environment()
    coefficients, _, sampling = parameters.design()
    figures = parameters.side_by_side(parameters.loop_benches(run))
    errors = parameters.loop_errors(figures, sampling, coefficients)

    lsb14, lsb15, inputs, deviation = model.inl(COUNT, coefficients, errors, points=POINTS)
    linear, _, _, ideal = model.inl(COUNT, coefficients, model.Errors(), points=POINTS)
    worst = int(np.argmax(np.abs(deviation)))
    write_deviations(run.folder / "inl.csv", inputs, deviation, ideal)

    print(f"int1_gain_db = {20 * np.log10(errors.int1.gain):.4f}")
    print(f"int2_gain_db = {20 * np.log10(errors.int2.gain):.4f}")
    print(f"comparator_offset_mv = {errors.comparator_offset * 1e3:.6g}")
    print(f"gain_err_signed_pct = {errors.gain * 100:.6g}")
    print(f"ideal_lsb14 = {linear:.4f}")
    print(f"worst_input_fs = {inputs[worst] / model.FULL_SCALE:.4f}")
    print(f"lsb14 = {lsb14:.4f}")
    print(f"lsb15 = {lsb15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
