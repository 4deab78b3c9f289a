"""The incremental loop with its circuit errors, and the noise estimate of a chopped result.

One step n is one clock. With s1(v) and s2(v) the input that Int1's and Int2's op-amps need to
hold an output v (v / A for a linear op-amp; s2 includes Int2's offset o2), the charge on each
integrating capacitor and on its summing node gives

    y[n]    = b0 u' + a1 v1[n] + a2 v2[n] + y_os
    d[n]    = +1 if y[n] >= 0 else -1
    v1[n+1] + (1 + c1 (1 + p1)) s1(v1[n+1]) = v1[n] + (1 + c1 p1) s1(v1[n]) + c1 ((1 + g) u' + o - d'[n] Vr' q(code))
    v2[n+1] + (1 + c2 (1 + p2)) s2(v2[n+1]) = v2[n] + (1 + c2 p2) s2(v2[n]) + c2 v1[n]
    v1[0] = 0,   v2[0] + (1 + c2 p2) s2(v2[0]) = 0

with d'[n] = (1 - e) d[n] + e d[n-1] and d[-1] = -1, where e is the share of the DAC charge that
the bottom plates' coupling into the summing nodes moves one cycle late, u' is the input after the
chopper (u, or -u with CHOP high), g Int1's gain before trim at code 16, o the input-referred
offset of the chopper state, q(code) the DAC charge of the trim code against code 16, p1 and p2
the summing nodes' parasitic capacitance against each sampling capacitor (so c p against the
integrating capacitor), and Vr' the reference difference at the
sources (its own error included) less the drop of the mean reference current in a decoupled
reference's source impedance. The references of the testbenches have no decoupling and settle
within each phase 2, so there that impedance is zero. Int2's reset holds its summing nodes at
VCMI and shorts its outputs, so its offset moves v2 once RST falls. With the three-level
quantiser, d[n] is -1 below -t, 0 up to t and +1 from t up, and d = 0 takes no reference charge.
The decimated and the analog results of one half are

    u_hat   = Vr D / (N (N-1) / 2),   D = sum (N-1-n) d[n]
    u_an    = u_hat + v2[N] / (c1 c2 N (N-1) / 2)

and a chopped result is half the difference of the two halves.

INL is the largest deviation of the chopped decimated result over +-0.9 FS from the line through
the results at -0.9 and +0.9 FS, at every edge of its steps, in LSB of FS / 2^13 (14 bits) or
FS / 2^14 (15 bits).
"""

from dataclasses import dataclass, field, fields
import math

import numpy as np

from .decimate import full_scale_sum, weights
from .modulator import Coefficients

FULL_SCALE = 0.9
LSB14 = FULL_SCALE / 2 ** 13
LSB15 = FULL_SCALE / 2 ** 14
BOLTZMANN = 1.380649e-23
TRIM_BITS = 5
RESET_BETWEEN_HALVES = 3
SAME_CUT = 1e-12
FALL = 1e-9


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Swing:
    """An op-amp's differential input against its differential output, from a DC sweep.

    Outside the swept outputs the end slopes carry on.
    """

    output: tuple
    error: tuple

    def __post_init__(self):
        output, error = np.asarray(self.output, float), np.asarray(self.error, float)
        if output.ndim != 1 or output.shape != error.shape or output.size < 3:
            raise ParameterError("a swing needs matching output and error points, three at least")
        if not (np.all(np.isfinite(output)) and np.all(np.isfinite(error))):
            raise ParameterError("a swing holds a value that is not finite")
        if np.any(np.diff(output) <= 0):
            raise ParameterError("a swing's outputs must rise")
        if not output[0] < 0 < output[-1]:
            raise ParameterError("a swing must span zero output")

        # the end slopes carried out to points far beyond any state, so that one interpolation serves
        low = (error[1] - error[0]) / (output[1] - output[0])
        high = (error[-1] - error[-2]) / (output[-1] - output[-2])
        reach = 1e3
        knots = np.concatenate([[output[0] - reach], output, [output[-1] + reach]])
        values = np.concatenate([[error[0] - low * reach], error, [error[-1] + high * reach]])
        object.__setattr__(self, "_knots", knots)
        object.__setattr__(self, "_values", values)
        object.__setattr__(self, "_sense", -1.0 if error[-1] < error[0] else 1.0)
        object.__setattr__(self, "_flat", bool(np.all(error == 0)))

    @classmethod
    def linear(cls, gain, span=1.0):
        if not gain > 0:
            raise ParameterError("an op-amp gain must be positive")
        output = np.linspace(-span, span, 3)
        return cls(tuple(output), tuple(output / gain))

    def __call__(self, v):
        """The input needed, signed as the output, so that it always lowers the charge moved."""
        return self._sense * np.interp(v, self._knots, self._values)

    @property
    def sense(self):
        """+1 where the input needed rises with the output (or the table is flat), else -1."""
        return self._sense

    @property
    def flat(self):
        """True for an op-amp that needs no input at any output."""
        return self._flat

    def shifted(self, offset):
        """The same op-amp with an input offset: the input that holds zero output moves by offset."""
        if not math.isfinite(offset):
            raise ParameterError("an op-amp offset must be finite")
        return self if offset == 0 else Swing(self.output, tuple(np.asarray(self.error, float) + offset))

    @property
    def gain(self):
        """Small-signal gain at zero output."""
        output, error = np.asarray(self.output), np.asarray(self.error)
        slope = np.gradient(error, output)[np.argmin(np.abs(output))]
        return abs(1 / slope) if slope else math.inf


IDEAL_SWING = Swing((-1.0, 0.0, 1.0), (0.0, 0.0, 0.0))


@dataclass(frozen=True)
class Errors:
    """Each error of the circuit as a named parameter; the defaults are the ideal modulator's."""

    gain: float = 0.0                    # Int1's gain before trim at code 16, relative
    int1: Swing = IDEAL_SWING            # Int1's op-amp over its output swing
    int1_parasitic: float = 0.0          # summing-node capacitance against Cs
    opamp_offset: float = 0.0            # Int1's op-amp offset, input-referred, V
    injection: float = 0.0               # switches' charge injection, input-referred, V
    chop_asymmetry: float = 0.0          # half the offset difference of the chopper states, V
    trim_weights: tuple = None           # DAC charge of bits 0 to 4 against code 16's
    int2: Swing = IDEAL_SWING            # Int2's op-amp
    int2_parasitic: float = 0.0          # Int2's summing node against Cs2
    int2_offset: float = 0.0             # Int2's op-amp input at zero output, V
    comparator_offset: float = 0.0       # comparator offset, referred to y, V
    dac_echo: float = 0.0                # share of a decision's DAC charge that arrives one cycle late
    reference_error: float = 0.0         # REFP - REFN at the sources against its nominal, relative
    reference_impedance: float = 0.0     # source impedance of a decoupled reference line, Ohm
    sampling_capacitor: float = 1e-12    # Cs per side, F
    clock: float = 1e6                   # Hz
    gain_input: float = 0.7 * FULL_SCALE  # input at which gain was measured, V

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in ("int1", "int2"):
                if not isinstance(value, Swing):
                    raise ParameterError(f"{item.name} must be a Swing")
            elif item.name != "trim_weights" and not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ParameterError(f"{item.name} is not a finite number")
        if self.trim_weights is not None:
            weights_ = np.asarray(self.trim_weights, float)
            if weights_.shape != (TRIM_BITS,) or not np.all(np.isfinite(weights_)) or np.any(weights_ <= 0):
                raise ParameterError("trim_weights needs five positive finite weights")
        if self.sampling_capacitor <= 0 or self.clock <= 0 or self.reference_impedance < 0:
            raise ParameterError("capacitor, clock and impedance must be positive")

    def offset(self, chop):
        """Input-referred offset in chopper state 0 or 1."""
        return self.opamp_offset + self.injection - 2 * self.chop_asymmetry * chop


def nominal_weights(step):
    """Bit weights of a trim array whose unit moves the DAC charge by step."""
    return tuple(step * 2 ** bit for bit in range(TRIM_BITS))


def dac_charge(code, trim_weights):
    """q(code): the fixed sixteen units in phase, each set bit's units in anti-phase, against code 16."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ParameterError(f"trim code {code} is outside 0 to 31")
    bits = [code >> bit & 1 for bit in range(TRIM_BITS)]
    return 1 + trim_weights[4] - sum(bit * weight for bit, weight in zip(bits, trim_weights))


def reference_drop(u, k, errors):
    """Drop of REFP - REFN in the source impedances from the mean reference current.

    Each line carries fs Cs (Vr / 2) (1 - (u / Vr)^2) on average (design review, reference
    loading). The mean current sets an upper bound, since the charge of a cycle settles within it.
    """
    x = np.asarray(u) / k.vref
    return 2 * errors.reference_impedance * errors.clock * errors.sampling_capacitor * k.vref / 2 * (1 - x ** 2)


@dataclass
class Half:
    bits: np.ndarray      # decisions, shape (inputs, N)
    v1: np.ndarray        # Int1's state after each step, shape (inputs, N + 1)
    v2: np.ndarray

    @property
    def count(self):
        return self.bits.shape[1]

    @property
    def code(self):
        """D = sum (N-1-n) d[n] of each input."""
        return self.bits @ weights(self.count)


def settle(target, swing, load):
    """v with v + load s(v) = target."""
    if swing.flat:
        return target
    value = target - load * swing(target)
    for _ in range(4):
        value = target - load * swing(value)
    return value


def integrate(state, charge, swing, load, hold=1.0):
    """The state after one integration: solves v + load s(v) = state + hold s(state) + charge."""
    if swing.flat:
        return state + charge
    return settle(state + hold * swing(state) + charge, swing, load)


def thresholds(threshold=None):
    """The levels of y at which the decision steps: zero, or (-t, t) for one threshold t, or a
    pair (lower, upper) as two comparators with their own offsets would set them."""
    if threshold is None:
        return (0.0,)
    pair = (-threshold, threshold) if np.ndim(threshold) == 0 else tuple(threshold)
    if len(pair) != 2 or not all(math.isfinite(level) for level in pair) or not pair[0] < pair[1]:
        raise ParameterError(f"a three-level quantiser needs a positive threshold or a rising pair, not {threshold}")
    return float(pair[0]), float(pair[1])


def quantise(y, threshold=None):
    """The decision of y: +1 or -1 about zero, or with thresholds (lower, upper), -1 below lower,
    0, and +1 from upper up."""
    if threshold is None:
        return np.where(y >= 0, 1, -1)
    lower, upper = thresholds(threshold)
    return np.where(y >= upper, 1, np.where(y < lower, -1, 0))


class Loop:
    """The step of one half for any set of inputs, with the constants of its errors worked out once."""

    def __init__(self, k=Coefficients(), errors=Errors(), chop=0, code=16, threshold=None):
        if errors.trim_weights is None and code != 16:
            raise ParameterError("a trim code other than 16 needs the array's weights")
        thresholds(threshold)
        self.k, self.errors, self.chop, self.threshold = k, errors, chop, threshold
        self.q = 1.0 if errors.trim_weights is None else dac_charge(code, errors.trim_weights)
        self.offset = errors.offset(chop)
        self.load1, self.hold1 = 1 + k.c1 * (1 + errors.int1_parasitic), 1 + k.c1 * errors.int1_parasitic
        self.load2, self.hold2 = 1 + k.c2 * (1 + errors.int2_parasitic), 1 + k.c2 * errors.int2_parasitic
        self.int1 = errors.int1
        self.int2 = errors.int2.shifted(errors.int2_offset)

    def seen(self, u):
        return -u if self.chop else u

    def vref(self, u):
        sources = self.k.vref * (1 + self.errors.reference_error)
        if self.errors.reference_impedance == 0:
            return sources
        return sources - (reference_drop(u, self.k, self.errors)
                          - reference_drop(self.errors.gain_input, self.k, self.errors))

    def start(self, size):
        """States at the end of reset. Int2's summing nodes were held at VCMI and its outputs shorted,
        so its offset moves the output once RST falls."""
        v2 = settle(np.zeros(size), self.int2, self.hold2)
        return np.zeros(size), np.broadcast_to(v2, (size,)).copy()

    def y(self, seen, v1, v2):
        k = self.k
        return k.b0 * seen + k.a1 * v1 + k.a2 * v2 + self.errors.comparator_offset

    def decide(self, y):
        return quantise(y, self.threshold)

    def advance(self, u, v1, v2, bits, previous, vref=None):
        """The states one step on; previous holds the decisions of the step before (-1 after reset)."""
        k, errors = self.k, self.errors
        vref = self.vref(u) if vref is None else vref
        dac = (1 - errors.dac_echo) * bits + errors.dac_echo * previous
        charge1 = k.c1 * ((1 + errors.gain) * self.seen(u) + self.offset - dac * vref * self.q)
        return (integrate(v1, charge1, self.int1, self.load1, self.hold1),
                integrate(v2, k.c2 * v1, self.int2, self.load2, self.hold2))

    def run(self, u, steps, count):
        """States after steps decisions from reset and the part of D that they make."""
        v1, v2 = self.start(u.size)
        vref, seen = self.vref(u), self.seen(u)
        code = np.zeros(u.size, dtype=np.int64)
        previous = np.full(u.size, -1)
        for n in range(steps):
            bits = self.decide(self.y(seen, v1, v2))
            code += (count - 1 - n) * bits
            v1, v2 = self.advance(u, v1, v2, bits, previous, vref)
            previous = bits
        return v1, v2, code


def half(u, count, k=Coefficients(), errors=Errors(), chop=0, code=16, threshold=None):
    """One half from reset with input u (V, differential; scalar or array), CHOP at chop.

    A threshold t gives the three-level quantiser (d in -1, 0, +1, thresholds at y = -t and +t),
    and a pair (lower, upper) one whose two comparators sit apart from +-t.
    """
    u = np.atleast_1d(np.asarray(u, dtype=float))
    loop = Loop(k, errors, chop, code, threshold)
    seen, vref = loop.seen(u), loop.vref(u)

    v1 = np.zeros((u.size, count + 1))
    v2 = np.zeros((u.size, count + 1))
    v1[:, 0], v2[:, 0] = loop.start(u.size)
    bits = np.zeros((u.size, count), dtype=np.int64)
    previous = np.full(u.size, -1)
    for n in range(count):
        bits[:, n] = loop.decide(loop.y(seen, v1[:, n], v2[:, n]))
        v1[:, n + 1], v2[:, n + 1] = loop.advance(u, v1[:, n], v2[:, n], bits[:, n], previous, vref)
        previous = bits[:, n]
    return Half(bits, v1, v2)


def decimated(result, k=Coefficients()):
    """u_hat of each input."""
    return k.vref * result.code / full_scale_sum(result.count)


def analog(result, k=Coefficients()):
    """u_hat with Int2's residue added back: no quantisation error is left in it."""
    scale = full_scale_sum(result.count)
    return k.vref * result.code / scale + result.v2[:, -1] / (k.c1 * k.c2 * scale)


@dataclass
class Chopped:
    plain: Half
    swapped: Half
    coefficients: Coefficients = field(default_factory=Coefficients)

    @property
    def result(self):
        """(u_hat(+u) - u_hat(-u)) / 2, as the decimator gives it."""
        k = self.coefficients
        return (decimated(self.plain, k) - decimated(self.swapped, k)) / 2

    @property
    def analog(self):
        k = self.coefficients
        return (analog(self.plain, k) - analog(self.swapped, k)) / 2

    @property
    def sum(self):
        """S = D(+) - D(-), the sequencer's word."""
        return self.plain.code - self.swapped.code


def chopped(u, count, k=Coefficients(), errors=Errors(), code=16, threshold=None):
    return Chopped(half(u, count, k, errors, 0, code, threshold), half(u, count, k, errors, 1, code, threshold), k)


def unchopped_analog(u, count, k=Coefficients(), errors=Errors(), code=16):
    return analog(half(u, count, k, errors, 0, code), k)


def int2_offset_referred(offset, count, k=Coefficients(), int2_parasitic=0.0):
    """An offset at Int2's input, referred to the converter's input (unchopped, unquantised).

    Int2 integrates c2 (v1 - o2) each clock and its output starts at -(1 + c2 p2) o2 after reset,
    so v2[N] carries -(c2 N + 1 + c2 p2) o2 more, which the residue read-out divides by
    c1 c2 N (N-1) / 2.
    """
    return -offset * (k.c2 * count + 1 + k.c2 * int2_parasitic) / (k.c1 * k.c2 * full_scale_sum(count))


def gain(count, k=Coefficients(), errors=Errors(), code=16, at=0.7 * FULL_SCALE):
    """The analog gain of a chopped result: slope through +-at."""
    result = chopped(np.array([at, -at]), count, k, errors, code).analog
    return (result[0] - result[1]) / (2 * at)


def inl(count=256, k=Coefficients(), errors=Errors(), points=1201, span=0.9):
    """INL of the chopped decimated result against the line through its ends, over +-span FS, on
    a grid of points: a quick figure that reads low, since most step edges fall between points
    (chopped_staircase finds them all).

    Returns (largest deviation in LSB at 14 bits, the same at 15 bits, inputs, deviations in V).
    """
    u = np.linspace(-span, span, points) * FULL_SCALE
    result = chopped(u, count, k, errors).result
    line = result[0] + (result[-1] - result[0]) * (u - u[0]) / (u[-1] - u[0])
    deviation = result - line
    worst = np.max(np.abs(deviation))
    return worst / LSB14, worst / LSB15, u, deviation


@dataclass
class Plateaus:
    """The inputs of one half cut where its decisions change: piece i runs from edges[i] to
    edges[i + 1] and decimates to codes[i]."""

    edges: np.ndarray
    codes: np.ndarray
    swing1: float = 0.0     # largest |v1| and |v2| at the ends of every piece at every step
    swing2: float = 0.0
    exact_roots: int = 0
    interpolated_roots: int = 0
    fallbacks: int = 0

    def code(self, seen):
        """D at inputs inside the span, each taken as lying inside its piece."""
        index = np.searchsorted(self.edges, seen, side="right") - 1
        return self.codes[np.clip(index, 0, self.codes.size - 1)]


def _roots(loop, n, count, target, a, b, ya, yb, states_a, states_b, codes, exact_width, refinements):
    """Where y crosses target between the seen inputs a and b at step n, and the states there.

    A narrow piece takes the crossing and the states by straight lines between its ends. A wide one
    is found by regula falsi on free runs of the model to step n, since across it the states bend
    with the op-amps' swings; each free run must make the piece's own part of D, or the straight
    line is kept.
    """
    fraction = np.clip((ya - target) / (ya - yb), 0.0, 1.0)
    root = np.clip(a + fraction * (b - a), a, b)
    states = [va + fraction * (vb - va) for va, vb in zip(states_a, states_b)]
    wide = np.nonzero(b - a > exact_width)[0] if n > 0 else np.zeros(0, dtype=np.int64)
    if not wide.size:
        return root, states, 0, 0
    low, high = a[wide], b[wide]
    y_low, y_high = ya[wide] - target, yb[wide] - target
    guess = root[wide]
    for _ in range(refinements):
        found = guess
        v1, v2, part = loop.run(loop.seen(found), n, count)
        y = loop.y(found, v1, v2) - target
        lower = y < 0
        low, y_low = np.where(lower, found, low), np.where(lower, y, y_low)
        high, y_high = np.where(lower, high, found), np.where(lower, y_high, y)
        guess = low + (high - low) * y_low / (y_low - y_high)
    good = part == codes[wide]
    chosen = wide[good]
    root[chosen] = found[good]
    states[0][chosen], states[1][chosen] = v1[good], v2[good]
    return root, states, wide.size, int(np.sum(~good))


def plateaus(count, k=Coefficients(), errors=Errors(), chop=0, code=16, threshold=None, span=0.9,
             exact_width=1e-4, refinements=4):
    """Every piece of the seen input over +-span FS on which one half makes the same decisions.

    Under a fixed run of decisions y[n] rises with the input, so the decisions of two inputs that
    agree up to step n - 1 agree at step n over all inputs between them unless y crosses a
    threshold there: each piece is cut where it does, and nothing between cuts is ever missed.
    The search runs in C (kernel.py), step for step as plateaus_numpy() takes it.
    """
    from . import kernel

    loop = Loop(k, errors, chop, code, threshold)
    scale = 2 * errors.reference_impedance * errors.clock * errors.sampling_capacitor * k.vref / 2
    try:
        found = kernel.plateaus(loop, count, span * FULL_SCALE, exact_width, refinements,
                                float(reference_drop(errors.gain_input, k, errors)), scale, thresholds(threshold))
    except ValueError as error:
        raise ParameterError(f"y falls with the input at step {error}: the pieces cannot be cut") from None
    edges, codes, swing1, swing2, exact, interpolated, fallbacks = found
    return Plateaus(edges, codes, float(swing1), float(swing2), exact, interpolated, fallbacks)


def plateaus_numpy(count, k=Coefficients(), errors=Errors(), chop=0, code=16, threshold=None, span=0.9,
                   exact_width=1e-4, refinements=4):
    """plateaus() in numpy: the reference that the C search is held to."""
    loop = Loop(k, errors, chop, code, threshold)
    limit = span * FULL_SCALE
    a, b = np.array([-limit]), np.array([limit])
    v1a, v2a = loop.start(1)
    v1b, v2b = loop.start(1)
    codes = np.zeros(1, dtype=np.int64)
    previous = np.full(1, -1)
    exact = interpolated = fallbacks = 0
    swing1, swing2 = 0.0, float(np.max(np.abs(v2a)))
    levels = thresholds(threshold)

    for n in range(count):
        for target in levels:
            ya = loop.y(a, v1a, v2a)
            yb = loop.y(b, v1b, v2b)
            cut = np.nonzero((ya >= target) != (yb >= target))[0]
            if not cut.size:
                continue
            if np.any((ya[cut] > yb[cut]) & (b[cut] - a[cut] > SAME_CUT)):
                raise ParameterError(f"y falls with the input at step {n}: the pieces cannot be cut")
            root, (v1r, v2r), wide, missed = _roots(
                loop, n, count, target, a[cut], b[cut], ya[cut], yb[cut],
                (v1a[cut], v2a[cut]), (v1b[cut], v2b[cut]), codes[cut], exact_width, refinements)
            exact += wide - missed
            interpolated += cut.size - wide + missed
            fallbacks += missed

            repeats = np.ones(a.size, dtype=np.int64)
            repeats[cut] = 2
            left = (np.cumsum(repeats) - repeats)[cut]
            a, b, v1a, v2a, v1b, v2b, codes, previous = (
                np.repeat(x, repeats) for x in (a, b, v1a, v2a, v1b, v2b, codes, previous))
            b[left], v1b[left], v2b[left] = root, v1r, v2r
            a[left + 1], v1a[left + 1], v2a[left + 1] = root, v1r, v2r

        # no piece holds a crossing now, so its ends' mean y decides for all of it
        ya, yb = loop.y(a, v1a, v2a), loop.y(b, v1b, v2b)
        if np.any((ya > yb + FALL) & (b - a > SAME_CUT)):
            raise ParameterError(f"y falls with the input at step {n}: the pieces cannot be cut")
        bits = loop.decide((ya + yb) / 2)
        codes += (count - 1 - n) * bits
        v1a, v2a = loop.advance(loop.seen(a), v1a, v2a, bits, previous)
        v1b, v2b = loop.advance(loop.seen(b), v1b, v2b, bits, previous)
        previous = bits
        swing1 = max(swing1, np.max(np.abs(v1a)), np.max(np.abs(v1b)))
        swing2 = max(swing2, np.max(np.abs(v2a)), np.max(np.abs(v2b)))

    return Plateaus(np.concatenate([a, b[-1:]]), codes, float(swing1), float(swing2), exact, interpolated, fallbacks)


def chopped_staircase(count, k=Coefficients(), errors=Errors(), code=16, threshold=None, span=0.9, **options):
    """The chopped decimated result over +-span FS as (edges, words S): constant between edges.

    The second half sees -u. With the same offset in both chopper states its pieces are the
    first half's, so one set serves both.
    """
    plain = plateaus(count, k, errors, 0, code, threshold, span, **options)
    swapped = plain if errors.offset(0) == errors.offset(1) else plateaus(
        count, k, errors, 1, code, threshold, span, **options)
    edges = np.unique(np.concatenate([plain.edges, -swapped.edges]))

    # a cut of one half that falls on a cut of the other, within rounding, is one cut
    keep = np.concatenate([[True], np.diff(edges) > SAME_CUT])
    keep[-1] = True
    edges = edges[keep]
    middle = (edges[:-1] + edges[1:]) / 2
    return edges, plain.code(middle) - swapped.code(-middle), (plain, swapped)


def result_of_word(word, count, k=Coefficients()):
    """The chopped result of S = D(+) - D(-), in volts."""
    return k.vref * np.asarray(word) / (2 * full_scale_sum(count))


@dataclass(frozen=True)
class NoiseSources:
    """Densities from .noise (input-referred, differential) and the capacitors that sample."""

    temperature: float                  # K
    sampling_capacitor: float           # Cs per side, F
    int1_white: float                   # V/sqrt(Hz)
    int1_flicker: float                 # K of density^2 = white^2 + K / f, V^2
    int1_unity: float                   # Hz
    int1_beta: float                    # feedback factor in phase 2
    int1_parasitic: float = 0.0         # summing node against Cs
    int2_capacitor: float = 150e-15     # Cs2 per side, F
    int2_white: float = 0.0
    int2_flicker: float = 0.0
    int2_unity: float = 1.0
    int2_beta: float = 1.0
    clock: float = 1e6

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not math.isfinite(value) or value < 0:
                raise ParameterError(f"noise source {item.name} = {value} is not a finite non-negative value")
        for name in ("temperature", "sampling_capacitor", "int1_unity", "int1_beta", "int2_capacitor", "int2_unity",
                     "int2_beta", "clock"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"noise source {name} must be positive")


def chopped_weights(count):
    """Weight of a disturbance after the chopper at each clock of a chopped pair, reset included."""
    half_weights = weights(count) / full_scale_sum(count) / 2
    return np.concatenate([half_weights, np.zeros(RESET_BETWEEN_HALVES), -half_weights])


def flicker_variance(coefficient, taps, clock, points=4000):
    """Variance of sum taps[n] x(n T) for x with density^2 = coefficient / f.

    The chopped taps sum to zero, so the integral converges at low frequency; above the clock
    the 1/f density has fallen far enough that ten clocks end it.
    """
    if abs(np.sum(taps)) > 1e-12 * np.sum(np.abs(taps)):
        raise ParameterError("flicker noise needs taps that sum to zero")
    frequency = np.logspace(-3, math.log10(10 * clock), points)
    phase = np.exp(-2j * np.pi * np.outer(frequency / clock, np.arange(len(taps))))
    response = np.abs(phase @ taps) ** 2
    return float(np.trapezoid(coefficient / frequency * response * frequency, np.log(frequency)))


def noise(sources, count=256, k=Coefficients()):
    """Input-referred rms noise of a chopped result, by source, in volts: an estimate.

    Every clock samples 4 kT/Cs (two sides, two phases) onto Int1 and the op-amp's noise at the
    end of phase 2, whose white part has the closed loop's noise bandwidth (pi/2) beta f_unity.
    Int2's noise reaches the input divided by c1 and weighted flat over the half.
    """
    taps = chopped_weights(count)
    white_gain = float(np.sum(taps ** 2))
    referral1 = (1 + sources.int1_parasitic) ** 2
    ktc = 4 * BOLTZMANN * sources.temperature / sources.sampling_capacitor
    int1_white = sources.int1_white ** 2 * math.pi / 2 * sources.int1_beta * sources.int1_unity * referral1
    int1_flicker = flicker_variance(sources.int1_flicker * referral1, taps, sources.clock) if sources.int1_flicker else 0.0

    scale = full_scale_sum(count)
    int2_taps = np.concatenate([np.ones(count), np.zeros(RESET_BETWEEN_HALVES), -np.ones(count)]) / (2 * k.c1 * scale)
    int2_sample = (4 * BOLTZMANN * sources.temperature / sources.int2_capacitor
                   + sources.int2_white ** 2 * math.pi / 2 * sources.int2_beta * sources.int2_unity)
    int2_flicker = flicker_variance(sources.int2_flicker, int2_taps, sources.clock) if sources.int2_flicker else 0.0

    parts = {
        "ktc": math.sqrt(ktc * white_gain),
        "int1_white": math.sqrt(int1_white * white_gain),
        "int1_flicker": math.sqrt(int1_flicker),
        "int2": math.sqrt(int2_sample * float(np.sum(int2_taps ** 2)) + int2_flicker),
    }
    parts["total"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts
