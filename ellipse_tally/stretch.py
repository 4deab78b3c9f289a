"""The 15-bit stretch row (INL at most 1 LSB15 at OSR 256) tried in the model: python3 -m ellipse_tally.stretch.

Every figure is the largest deviation of the chopped staircase over +-0.9 FS, read at the edge of
every step (as the inl bench reads it), in LSB15, against the end-point line (the row's definition),
against the true line (result = input) and against the least-squares line. The coefficients are
the schematics'. The attempts are the loop gains (k1, k2) = (a1 c1, a2 c1 c2) swept with c1 and c2
kept, a fixed offset after the chopper, and a three-level quantiser. With --errors, the fixed
offset and the three-level quantiser are also run on a corner's circuit terms, as the inl bench
saved them.
"""

import argparse
import sys
from dataclasses import replace

import numpy as np

from . import caps, inl, linearity, model, parameters

COUNT = 256
SWEEP_K1 = np.round(np.arange(0.30, 2.0001, 0.05), 3)
SWEEP_K2 = np.round(np.arange(0.05, 1.0001, 0.025), 3)
# the screen runs a grid of inputs; its swing may read a little under the staircase's, which decides
SCREEN_POINTS, SCREEN_MARGIN = 1801, 1.02
GRIDS = (1801, 7201, 28801, 115201)
OFFSETS = (0.5e-3, 1e-3, 1.5e-3, 2e-3, 2.5e-3, 3e-3, 5e-3)
THRESHOLDS = (0.1, 0.15, 0.175, 0.2, 0.225, 0.25, 0.3)
# the design centre sits mid-way in the run of thresholds whose ideal figure stays near its best,
# and two comparators' offsets referred to y move each threshold on its own by up to APART
CENTRE, APART = 0.2, 0.02
ATTEMPTS = ("measure", "gains", "offset", "quantiser")


def bounds(k):
    """The op-amps' swings: Int1 within 1.5 Vr c1 and Int2 within 5 Vr c1 c2, differential."""
    return 1.5 * k.vref * k.c1, 5 * k.vref * k.c1 * k.c2


def figures(k, errors=model.Errors(), threshold=None, **options):
    edges, words, halves = model.chopped_staircase(COUNT, k, errors, threshold=threshold, span=inl.SPAN, **options)
    stairs = linearity.Staircase(edges, model.result_of_word(words, COUNT, k))
    return {
        "end": stairs.deviation(stairs.end_line()).worst / model.LSB15,
        "true": stairs.deviation(linearity.TRUE_LINE).worst / model.LSB15,
        "fit": stairs.deviation(stairs.fit_line()).worst / model.LSB15,
        "swing1": max(half.swing1 for half in halves),
        "swing2": max(half.swing2 for half in halves),
        "steps": words.size,
    }


def line(label, found):
    return (f"{label}: INL15 {found['end']:.3f} end-point, {found['true']:.3f} true line, "
            f"{found['fit']:.3f} best fit; swings {found['swing1']:.3f} V, {found['swing2']:.3f} V")


def measure(k):
    print("Measurement, ideal loop, end-point line (LSB14)")
    for points in GRIDS:
        inputs = np.linspace(-inl.SPAN, inl.SPAN, points) * model.FULL_SCALE
        samples = model.chopped(inputs, COUNT, k).result
        ends = linearity.Line(samples[0] - inputs[0] * (samples[-1] - samples[0]) / (inputs[-1] - inputs[0]),
                              (samples[-1] - samples[0]) / (inputs[-1] - inputs[0]))
        worst = np.max(np.abs(samples - ends(inputs)))
        print(f"  grid of {points} inputs: {worst / model.LSB14:.4f}")
    for width in (1e-4, 2e-5):
        found = figures(k, exact_width=width)
        print(f"  every step edge ({found['steps']} steps, states found by free runs across pieces wider than "
              f"{width * 1e6:.0f} uV): {found['end'] / 2:.4f}")


def gains(k):
    swing1, swing2 = bounds(k)
    print(f"Attempt 1, loop gains, ideal loop; Int1 within {swing1:.3f} V, Int2 within {swing2:.3f} V")
    print(line(f"  schematics, k1 {k.loop_gains[0]:.3f} k2 {k.loop_gains[1]:.3f}", figures(k)))
    inputs = np.linspace(-inl.SPAN, inl.SPAN, SCREEN_POINTS) * model.FULL_SCALE
    kept = []
    for k1 in SWEEP_K1:
        for k2 in SWEEP_K2:
            trial = replace(k, a1=k1 * k.b0 / k.c1, a2=k2 * k.b0 / (k.c1 * k.c2))
            states = model.half(inputs, COUNT, trial)
            if np.abs(states.v1).max() <= SCREEN_MARGIN * swing1 and np.abs(states.v2).max() <= SCREEN_MARGIN * swing2:
                kept.append((k1, k2, trial))
    print(f"  {len(kept)} of {SWEEP_K1.size * SWEEP_K2.size} pairs pass the screen "
          f"(k1 {SWEEP_K1[0]} to {SWEEP_K1[-1]}, k2 {SWEEP_K2[0]} to {SWEEP_K2[-1]})")
    best = None
    for k1, k2, trial in kept:
        found = figures(trial)
        inside = found["swing1"] <= swing1 and found["swing2"] <= swing2
        print(line(f"  k1 {k1:.3f} k2 {k2:.3f}{'' if inside else ' (outside the swings)'}", found))
        if inside and (best is None or found["end"] < best[2]["end"]):
            best = (k1, k2, found)
    if best:
        print(line(f"  best within the swings, k1 {best[0]:.3f} k2 {best[1]:.3f}", best[2]))


def offset(k, errors):
    print("Attempt 2, fixed offset after the chopper (both halves, same sign)")
    for name, base in errors.items():
        print(line(f"  {name}, none", figures(k, base)))
        for value in OFFSETS:
            print(line(f"  {name}, {value * 1e3:.1f} mV", figures(k, replace(base, opamp_offset=base.opamp_offset + value))))


def quantiser(k, errors):
    swing1, swing2 = bounds(k)
    print(f"Attempt 3, three-level quantiser (DAC zero by shorted bottom plates); Int1 within {swing1:.3f} V, "
          f"Int2 within {swing2:.3f} V")
    for threshold in THRESHOLDS:
        print(line(f"  ideal, thresholds +-{threshold:.3f} V", figures(k, threshold=threshold)))
    threshold = CENTRE
    for lower, upper in ((-threshold - APART, threshold - APART), (-threshold + APART, threshold + APART),
                         (-threshold - APART, threshold + APART), (-threshold + APART, threshold - APART)):
        print(line(f"  ideal, thresholds {lower:+.3f} and {upper:+.3f} V", figures(k, threshold=(lower, upper))))
    for name, base in errors.items():
        if name != "ideal":
            print(line(f"  {name}, two-level", figures(k, base)))
            print(line(f"  {name}, thresholds +-{threshold:.3f} V", figures(k, base, threshold=threshold)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="The stretch row's attempts in the model.")
    parser.add_argument("--errors", help="errors.json from a run of the inl bench")
    parser.add_argument("--only", choices=ATTEMPTS, action="append", help="default: every attempt")
    arguments = parser.parse_args(argv)
    k, _ = caps.schematic_design()
    errors = {"ideal": model.Errors()}
    if arguments.errors:
        errors["corner"] = parameters.load_errors(arguments.errors)
    chosen = arguments.only or ATTEMPTS
    if "measure" in chosen:
        measure(k)
    if "gains" in chosen:
        gains(k)
    if "offset" in chosen:
        offset(k, errors)
    if "quantiser" in chosen:
        quantiser(k, errors)
    return 0


if __name__ == "__main__":
    sys.exit(main())
