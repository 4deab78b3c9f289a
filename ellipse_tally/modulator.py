"""Ideal second-order incremental feed-forward modulator, step by step."""

from dataclasses import dataclass

import numpy as np

from .decimate import chopped


@dataclass(frozen=True)
class Coefficients:
    c1: float = 0.5
    c2: float = 0.15
    b0: float = 1.0
    a1: float = 1.5
    a2: float = 8.0 / 3.0
    vref: float = 0.9
    trim: float = 0.0

    @property
    def loop_gains(self):
        return self.a1 * self.c1 / self.b0, self.a2 * self.c1 * self.c2 / self.b0


@dataclass
class Run:
    bits: np.ndarray
    v1: np.ndarray
    v2: np.ndarray


def run(u, count, k=Coefficients(), offset=0.0):
    """count decisions from reset with input u (volts, differential).

    y[n] = b0 u + a1 v1[n] + a2 v2[n] (+ offset at the comparator)
    v1[n+1] = v1[n] + c1 (u - d[n] Vr (1 + t))
    v2[n+1] = v2[n] + c2 v1[n]
    """
    v1 = np.zeros(count + 1)
    v2 = np.zeros(count + 1)
    bits = np.zeros(count, dtype=np.int64)
    for n in range(count):
        y = k.b0 * u + k.a1 * v1[n] + k.a2 * v2[n] + offset
        bits[n] = 1 if y >= 0 else -1
        v1[n + 1] = v1[n] + k.c1 * (u - bits[n] * k.vref * (1 + k.trim))
        v2[n + 1] = v2[n] + k.c2 * v1[n]
    return Run(bits, v1, v2)


def chopped_result(u, count, k=Coefficients()):
    return chopped(run(u, count, k).bits, run(-u, count, k).bits, k.vref)


def analog_gain_residue(result, count, k=Coefficients()):
    """Int2's residue v2[N] / (c1 c2 N (N-1) / 2), which added back to u_hat leaves no quantisation error."""
    return result.v2[count] / (k.c1 * k.c2 * count * (count - 1) / 2)
