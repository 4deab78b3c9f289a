"""The incremental loop with its circuit errors, and the noise estimate of a chopped result.

One step n is one clock. With s1(v) and s2(v) the input that Int1's and Int2's op-amps need to
hold an output v (v / A for a linear op-amp), the charge on each integrating capacitor gives

    y[n]    = b0 u' + a1 v1[n] + a2 v2[n] + y_os
    d[n]    = +1 if y[n] >= 0 else -1
    v1[n+1] + (1 + c1 + p1) s1(v1[n+1]) = v1[n] + s1(v1[n]) + c1 ((1 + g) u' + o - d[n] Vr' q(code))
    v2[n+1] + (1 + c2 + p2) s2(v2[n+1]) = v2[n] + s2(v2[n]) + c2 v1[n]

where u' is the input after the chopper (u, or -u with CHOP high), g Int1's gain before trim at
code 16, o the input-referred offset of the chopper state, q(code) the DAC charge of the trim code
against code 16, p1 and p2 the summing nodes' parasitic capacitance against each sampling
capacitor, and Vr' the reference difference at the sources (its own error included) less the drop
of the mean reference current in a decoupled reference's source impedance. The references of the
testbenches have no decoupling and settle within each phase 2, so there that impedance is zero.
The decimated and the analog results of one half are

    u_hat   = Vr D / (N (N-1) / 2),   D = sum (N-1-n) d[n]
    u_an    = u_hat + v2[N] / (c1 c2 N (N-1) / 2)

and a chopped result is half the difference of the two halves.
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

        # the tables are read at every step of every half, so they are built once here
        sense = 1.0 if error[-1] > error[0] else -1.0
        low = (error[1] - error[0]) / (output[1] - output[0])
        high = (error[-1] - error[-2]) / (output[-1] - output[-2])
        object.__setattr__(self, "_table", (output, error, sense, low, high, not np.any(error)))

    @classmethod
    def linear(cls, gain, span=1.0):
        if not gain > 0:
            raise ParameterError("an op-amp gain must be positive")
        output = np.linspace(-span, span, 3)
        return cls(tuple(output), tuple(output / gain))

    def __call__(self, v):
        """The input needed, signed as the output, so that it always lowers the charge moved."""
        output, error, sense, low, high, flat = self._table
        if flat:
            return np.zeros_like(np.asarray(v, dtype=float))
        value = np.interp(v, output, error)
        value = np.where(v < output[0], error[0] + low * (v - output[0]), value)
        value = np.where(v > output[-1], error[-1] + high * (v - output[-1]), value)
        return sense * value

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
    comparator_offset: float = 0.0       # comparator offset, referred to y, V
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


def integrate(state, charge, swing, load):
    """The state after one integration: solves v + load s(v) = state + s(state) + charge."""
    target = state + swing(state) + charge
    value = target - load * swing(target)
    for _ in range(4):
        value = target - load * swing(value)
    return value


def half(u, count, k=Coefficients(), errors=Errors(), chop=0, code=16):
    """One half from reset with input u (V, differential; scalar or array), CHOP at chop."""
    u = np.atleast_1d(np.asarray(u, dtype=float))
    seen = -u if chop else u
    if errors.trim_weights is None and code != 16:
        raise ParameterError("a trim code other than 16 needs the array's weights")
    q = 1.0 if errors.trim_weights is None else dac_charge(code, errors.trim_weights)
    vref = k.vref * (1 + errors.reference_error) - (reference_drop(u, k, errors) - reference_drop(errors.gain_input, k, errors))
    offset = errors.offset(chop)
    load1 = 1 + k.c1 + errors.int1_parasitic
    load2 = 1 + k.c2 + errors.int2_parasitic

    v1 = np.zeros((u.size, count + 1))
    v2 = np.zeros((u.size, count + 1))
    bits = np.zeros((u.size, count), dtype=np.int64)
    for n in range(count):
        y = k.b0 * seen + k.a1 * v1[:, n] + k.a2 * v2[:, n] + errors.comparator_offset
        bits[:, n] = np.where(y >= 0, 1, -1)
        charge1 = k.c1 * ((1 + errors.gain) * seen + offset - bits[:, n] * vref * q)
        v1[:, n + 1] = integrate(v1[:, n], charge1, errors.int1, load1)
        v2[:, n + 1] = integrate(v2[:, n], k.c2 * v1[:, n], errors.int2, load2)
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


def chopped(u, count, k=Coefficients(), errors=Errors(), code=16):
    return Chopped(half(u, count, k, errors, 0, code), half(u, count, k, errors, 1, code), k)


def unchopped_analog(u, count, k=Coefficients(), errors=Errors(), code=16):
    return analog(half(u, count, k, errors, 0, code), k)


def gain(count, k=Coefficients(), errors=Errors(), code=16, at=0.7 * FULL_SCALE):
    """The analog gain of a chopped result: slope through +-at."""
    result = chopped(np.array([at, -at]), count, k, errors, code).analog
    return (result[0] - result[1]) / (2 * at)


def inl(count=256, k=Coefficients(), errors=Errors(), points=1201, span=0.9):
    """INL of the chopped decimated result against the line through its ends, over +-span FS.

    Returns (largest deviation in LSB at 14 bits, the same at 15 bits, inputs, deviations in V).
    """
    u = np.linspace(-span, span, points) * FULL_SCALE
    result = chopped(u, count, k, errors).result
    line = result[0] + (result[-1] - result[0]) * (u - u[0]) / (u[-1] - u[0])
    deviation = result - line
    worst = np.max(np.abs(deviation))
    return worst / LSB14, worst / LSB15, u, deviation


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
