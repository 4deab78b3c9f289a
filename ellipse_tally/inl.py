"""INL of a chopped result over 90% of full scale at OSR 256 and at OSR 512, from the model with the
corner's own terms.

Int1's op-amp over its output swing, Int2's with its offset, the comparator's offset and Int1's
gain and offset come from the corner's transistor benches. The testbench's references have no
decoupling and settle within each phase 2, so their switching current leaves no drop. The chopped
result is a staircase of about a million steps over the span at OSR 256 and nine million at OSR
512, and the model gives it step by step (model.plateaus), so the largest deviation is read at
every edge: on the ideal loop an input grid of 1801 points reads 0.13 LSB low and one of 115201
points still 0.04 LSB low. Beside the figures on the end-point line (the definition in the model)
the bench prints the OSR-256 staircase against its least-squares line, the analog result (Int2's
residue added back, the circuit's own bend) against its end-point line, and the ideal loop's
staircase, which is the part that quantisation takes.
"""

import sys
import time

import numpy as np

from . import linearity, model, parameters

COUNT = 256
LONG_COUNT = 512
SPAN = 0.9
ANALOG_POINTS = 1801
CSV_BINS = 1801
# steps checked against a direct run of the model: the worst ones and a fixed-seed draw of the rest
CHECK_WORST, CHECK_DRAWN, CHECK_SEED = 200, 2000, 1


def staircase(coefficients, errors, count=COUNT, threshold=None, span=SPAN):
    """The chopped result as a linearity.Staircase, with the words S of its steps."""
    edges, words, _ = model.chopped_staircase(count, coefficients, errors, threshold=threshold, span=span)
    return linearity.Staircase(edges, model.result_of_word(words, count, coefficients)), words


def check_steps(stairs, words, coefficients, errors, count=COUNT, threshold=None):
    """Runs the model directly in the middle of the worst steps and of a draw of the others; a step
    whose word differs fails the bench. Returns the number checked."""
    line = stairs.end_line()
    left = np.abs(stairs.values - line(stairs.edges[:-1]))
    right = np.abs(stairs.values - line(stairs.edges[1:]))
    worst = np.argsort(-np.maximum(left, right))[:CHECK_WORST]
    drawn = np.random.default_rng(CHECK_SEED).choice(words.size, min(CHECK_DRAWN, words.size), replace=False)
    chosen = np.unique(np.concatenate([worst, drawn]))
    middle = (stairs.edges[chosen] + stairs.edges[chosen + 1]) / 2
    direct = model.chopped(middle, count, coefficients, errors, threshold=threshold).sum
    wrong = np.nonzero(direct != words[chosen])[0]
    if wrong.size:
        at = middle[wrong[0]] / model.FULL_SCALE
        raise RuntimeError(f"{wrong.size} of {chosen.size} steps differ from the model run directly, "
                           f"first at {at:.6f} FS ({words[chosen][wrong[0]]} against {direct[wrong[0]]})")
    return chosen.size


def analog_transfer(coefficients, errors, count=COUNT, points=ANALOG_POINTS):
    inputs = np.linspace(-SPAN, SPAN, points) * model.FULL_SCALE
    return linearity.Samples(inputs, model.chopped(inputs, count, coefficients, errors).analog)


def write_envelope(path, stairs, ideal):
    """Per bin of the span, the deviation of largest magnitude from each staircase's end-point line."""
    inputs, deviation = stairs.envelope(stairs.end_line(), CSV_BINS)
    _, quantisation = ideal.envelope(ideal.end_line(), CSV_BINS)
    lines = ["input_fs,deviation_lsb14,ideal_lsb14"]
    lines += [f"{u / model.FULL_SCALE:.6f},{d / model.LSB14:.5f},{i / model.LSB14:.5f}"
              for u, d, i in zip(inputs, deviation, quantisation)]
    path.write_text("\n".join(lines) + "\n")


def main():
    run = parameters.Run.from_environment()
    coefficients, _, sampling = parameters.design()
    figures = parameters.side_by_side(parameters.loop_benches(run))
    errors = parameters.loop_errors(figures, sampling, coefficients)

    start = time.process_time()
    stairs, words = staircase(coefficients, errors)
    checked = check_steps(stairs, words, coefficients, errors)
    ideal, _ = staircase(coefficients, model.Errors())
    analog = analog_transfer(coefficients, errors)
    long_stairs, long_words = staircase(coefficients, errors, LONG_COUNT)
    long_checked = check_steps(long_stairs, long_words, coefficients, errors, LONG_COUNT)
    used = time.process_time() - start

    end = stairs.deviation(stairs.end_line())
    fit = stairs.deviation(stairs.fit_line())
    bend = analog.deviation(analog.end_line())
    quantisation = ideal.deviation(ideal.end_line())
    long_end = long_stairs.deviation(long_stairs.end_line())
    write_envelope(run.folder / "inl.csv", stairs, ideal)
    parameters.save_errors(run.folder / "errors.json", errors)

    print(f"int1_gain_db = {20 * np.log10(errors.int1.gain):.4f}")
    print(f"int2_gain_db = {20 * np.log10(errors.int2.gain):.4f}")
    print(f"int2_offset_mv = {errors.int2_offset * 1e3:.6g}")
    print(f"comparator_offset_mv = {errors.comparator_offset * 1e3:.6g}")
    print(f"gain_err_signed_pct = {errors.gain * 100:.6g}")
    print(f"gain_err_pct = {figures['charge-transfer']['gain_err_pct']:.6g}")
    print(f"steps = {words.size}")
    print(f"steps_checked = {checked}")
    print(f"model_s = {used:.1f}")
    print(f"worst_input_fs = {end.at / model.FULL_SCALE:.6f}")
    print(f"fit_lsb14 = {fit.worst / model.LSB14:.4f}")
    print(f"analog_lsb14 = {bend.worst / model.LSB14:.4f}")
    print(f"quantisation_lsb14 = {quantisation.worst / model.LSB14:.4f}")
    print(f"quantisation_lsb15 = {quantisation.worst / model.LSB15:.4f}")
    print(f"lsb14 = {end.worst / model.LSB14:.4f}")
    print(f"lsb15 = {end.worst / model.LSB15:.4f}")
    print(f"steps_osr512 = {long_words.size}")
    print(f"steps_checked_osr512 = {long_checked}")
    print(f"worst_input_fs_osr512 = {long_end.at / model.FULL_SCALE:.6f}")
    print(f"lsb14_osr512 = {long_end.worst / model.LSB14:.4f}")
    print(f"lsb15_osr512 = {long_end.worst / model.LSB15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
