"""Checks the loop coefficients with the ideal modulator over the usable range: python3 -m ellipse_tally.coefficients."""

import sys

import numpy as np

from . import caps
from .decimate import estimate
from .modulator import Coefficients, chopped_result, run

FULL_SCALE = 0.9
LSB14 = FULL_SCALE / 2 ** 13


def sweep(k, points=1801):
    """States and errors from -0.9 to +0.9 FS."""
    inputs = np.linspace(-0.9, 0.9, points) * FULL_SCALE
    v1 = v2 = 0.0
    worst = {64: 0.0, 256: 0.0, 512: 0.0}
    worst_chopped = 0.0
    for u in inputs:
        for count in worst:
            result = run(u, count, k)
            v1, v2 = max(v1, np.abs(result.v1).max()), max(v2, np.abs(result.v2).max())
            worst[count] = max(worst[count], abs(estimate(result.bits, k.vref) - u))
        worst_chopped = max(worst_chopped, abs(chopped_result(u, 256, k) - u))
    return v1, v2, worst, worst_chopped


def report(name, k):
    v1, v2, worst, worst_chopped = sweep(k)
    step = 2 * k.vref / (64 * 63 / 2) / FULL_SCALE * 100
    at_07 = (chopped_result(0.7 * FULL_SCALE, 64, k) - 0.7 * FULL_SCALE) / FULL_SCALE * 100
    rows = [
        ("loop gains k1, k2", "%.4f, %.4f" % k.loop_gains),
        ("largest |v1| (V, differential)", "%.3f (bound 1.5 Vr c1 = %.3f)" % (v1, 1.5 * k.vref * k.c1)),
        ("largest |v2| (V, differential)", "%.3f (bound 5 Vr c1 c2 = %.3f)" % (v2, 5 * k.vref * k.c1 * k.c2)),
        ("OSR-64 code step (% FS)", "%.4f, chopped %.4f" % (step, step / 2)),
        ("ideal chopped error at +0.7 FS, OSR 64 (% FS)", "%.4f" % at_07),
        ("OSR-64 quantisation error (LSB14)", "%.2f" % (worst[64] / LSB14)),
        ("OSR-256 quantisation error (LSB14)", "%.2f, chopped %.2f" % (worst[256] / LSB14, worst_chopped / LSB14)),
        ("OSR-512 quantisation error (LSB14)", "%.2f" % (worst[512] / LSB14)),
    ]
    print(f"{name}: c1 {k.c1:.4f}, c2 {k.c2:.4f}, b0:a1:a2 = 1:{k.a1:.4f}:{k.a2:.4f}")
    for label, value in rows:
        print(f"  {label:48s} {value}")


def main():
    report("plan", Coefficients())
    try:
        coefficients, step = caps.schematic_design()
    except FileNotFoundError as error:
        print(f"schematics: {error}")
        return 1
    report("schematics", coefficients)
    print(f"  {'trim step s (%)':48s} {step * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
