"""Second-order cascaded-integrator decimation and the chopped result."""

import numpy as np


class BitstreamError(ValueError):
    pass


def as_decisions(bits):
    """Decisions as a +1/-1 integer array; anything else is refused."""
    values = np.asarray(bits)
    if values.ndim != 1 or values.size < 2:
        raise BitstreamError("a bitstream needs at least two decisions")
    if not np.all((values == 1) | (values == -1)):
        raise BitstreamError("a decision must be +1 or -1")
    return values.astype(np.int64)


def weights(count):
    """N-1-n for n = 0 .. N-1: the weight of each decision in the second-order sum."""
    return np.arange(count - 1, -1, -1, dtype=np.int64)


def coi2(bits):
    """D = sum (N-1-n) d[n]."""
    decisions = as_decisions(bits)
    return int(np.dot(weights(decisions.size), decisions))


def full_scale_sum(count):
    return count * (count - 1) // 2


def estimate(bits, vref):
    """u_hat = Vr D / (N (N-1) / 2), in volts."""
    decisions = as_decisions(bits)
    return vref * coi2(decisions) / full_scale_sum(decisions.size)


def chopped(plain_bits, swapped_bits, vref):
    """(u_hat(+u) - u_hat(-u)) / 2: the second conversion sees the input with its polarity swapped."""
    if len(plain_bits) != len(swapped_bits):
        raise BitstreamError("the two halves of a chopped result need the same length")
    return (estimate(plain_bits, vref) - estimate(swapped_bits, vref)) / 2


def read_bits(path):
    """One decision a line, +1 or -1; lines starting with # are comments."""
    decisions = []
    for number, line in enumerate(open(path).read().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if text not in ("+1", "1", "-1"):
            raise BitstreamError(f"{path}:{number}: {text!r} is not a decision")
        decisions.append(-1 if text == "-1" else 1)
    return as_decisions(decisions)
