"""Production gain trim: chopped OSR-256 conversions around +0.7 FS and -0.7 FS at code 16 and
again at code 0, the fitted gain at each, the die's own trim step, and the code nearest unity gain.

The gain is fitted from the chopped words alone, u_hat = Vr S / (N (N-1)), as the difference of
the two sides' mean results over the difference of their mean inputs, and is divided by the ideal
converter's gain at OSR 256 measured the same way. A code c scales the DAC charge by
1 + (16 - c) s, so the gain at code c is G16 / (1 + (16 - c) s). The drawn array's unit differs
from the schematic's, so s is taken from the two fits of the same die, never from the design.

A file of measured conversions holds one conversion a line: the trim code, the differential input
in volts and the chopped sum S, separated by blanks. Lines starting with # are comments. It must
hold conversions at two trim codes.
"""

import argparse
import functools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import caps, model

ROOT = Path(__file__).resolve().parent.parent
OSR = 256
CODE = 16
# the second fit sits far from code 16, since a second fit at the first pick gives no step when
# that pick is 16
SECOND_CODE = 0
CODES = 1 << model.TRIM_BITS
LEVEL = 0.7 * model.FULL_SCALE
# S is a 19-bit signed word (|S| <= 512 x 511 at OSR 512), though the trim converts at OSR 256
WORD_LIMIT = 1 << 18

# the quantisation error of a chopped result drifts over millivolts, so a spread of +-1 mV leaves
# 0.0016% rms in the fitted gain, which reaches the 0.003% budget within 2 sigma; +-2 mV halves it
SPREAD = 2e-3
CONVERSIONS = 21

# the ideal converter's gain is read over a spread ten times as wide, because its own quantisation
# pattern at the trim inputs would otherwise bias every die by up to 0.0015%
REFERENCE_SPREAD = 20e-3
REFERENCE_CONVERSIONS = 401


class TrimError(ValueError):
    pass


def trim_inputs(spread=SPREAD, count=CONVERSIONS):
    """count inputs spread over +-spread around +0.7 FS, then the same around -0.7 FS."""
    offsets = np.linspace(-spread, spread, count)
    return np.concatenate([LEVEL + offsets, -LEVEL + offsets])


def check_words(sums, count):
    """Chopped sums as integers; anything that is not count 19-bit words is refused."""
    sums = np.asarray(sums)
    if sums.shape != (count,):
        raise TrimError(f"expected {count} chopped sums, got shape {sums.shape}")
    if not np.all(np.isfinite(sums)) or np.any(sums != np.round(sums)):
        raise TrimError("a chopped sum is not an integer")
    if np.any(sums < -WORD_LIMIT) or np.any(sums >= WORD_LIMIT):
        raise TrimError("a chopped sum is outside the 19-bit range")
    return sums.astype(np.int64)


def slope(inputs, sums, vref, count=OSR):
    """Gain of the decimated results between the positive and the negative inputs."""
    inputs = np.asarray(inputs, dtype=float)
    results = vref * np.asarray(sums, dtype=float) / (count * (count - 1))
    if np.any(inputs == 0):
        raise TrimError("an input of 0 V belongs to neither side")
    positive, negative = inputs > 0, inputs < 0
    if not positive.any():
        raise TrimError("no conversion at a positive input")
    if not negative.any():
        raise TrimError("no conversion at a negative input")
    return ((results[positive].mean() - results[negative].mean())
            / (inputs[positive].mean() - inputs[negative].mean()))


@functools.lru_cache(maxsize=8)
def ideal_gain(k, count=OSR):
    """The ideal modulator's fitted gain at OSR count (the trim's at OSR 256), whose reciprocal is
    the per-OSR gain constant."""
    inputs = trim_inputs(REFERENCE_SPREAD, REFERENCE_CONVERSIONS)
    return slope(inputs, model.chopped(inputs, count, k).sum, k.vref, count)


@dataclass(frozen=True)
class Trim:
    gain: float     # converter gain at code 16 against the ideal converter's
    exact: float    # the code, unrounded, that gives unity gain
    step: float

    @property
    def in_span(self):
        return -0.5 <= self.exact <= CODES - 0.5

    @property
    def needed(self):
        return int(math.floor(self.exact + 0.5))

    @property
    def code(self):
        """The code nearest unity gain, or None when the gain is out of the trim span."""
        if not self.in_span:
            return None
        codes = np.arange(CODES)
        return int(np.argmin(np.abs(self.gain / (1 + (CODE - codes) * self.step) - 1)))

    @property
    def gain_error_pct(self):
        return (self.gain - 1) * 100


def choose(gain, step):
    if not step > 0 or not math.isfinite(step) or not math.isfinite(gain) or gain <= 0:
        raise TrimError(f"cannot trim a gain of {gain} with a step of {step}")
    return Trim(gain, CODE - (gain - 1) / step, step)


def measured_gain(inputs, sums, k):
    """Gain of conversions at one code against the ideal converter's."""
    return slope(inputs, check_words(sums, len(sums)), k.vref) / ideal_gain(k)


def die_step(gains):
    """(gain at code 16, step) from the gains {code: gain} of two codes.

    G(c) (1 + (16 - c) s) is the same for both codes, which fixes s.
    """
    if len(gains) != 2:
        raise TrimError(f"conversions at {len(gains)} trim code(s) give no step; two codes are needed")
    (first, gain_first), (second, gain_second) = sorted(gains.items())
    denominator = gain_first * (CODE - first) - gain_second * (CODE - second)
    if denominator == 0:
        raise TrimError("the two fits give no step")
    step = (gain_second - gain_first) / denominator
    if not step > 0 or not math.isfinite(step):
        raise TrimError(f"the fits at codes {first} and {second} give a step of {step:.4g}: the array does not trim")
    return gain_first * (1 + (CODE - first) * step), step


def fit(codes, inputs, sums, k):
    """The trim from conversions at two trim codes."""
    codes, inputs, sums = np.asarray(codes), np.asarray(inputs, dtype=float), np.asarray(sums)
    if codes.size == 0:
        raise TrimError("no conversions")
    if not (codes.shape == inputs.shape == sums.shape):
        raise TrimError("codes, inputs and sums differ in length")
    gains = {int(code): measured_gain(inputs[codes == code], sums[codes == code], k) for code in np.unique(codes)}
    return choose(*die_step(gains))


def trim(convert, k, codes=(CODE, SECOND_CODE)):
    """The trim of a part that convert(inputs in V, code) turns into chopped sums."""
    inputs = trim_inputs()
    sums = [check_words(convert(inputs, code), inputs.size) for code in codes]
    return fit(np.repeat(codes, inputs.size), np.tile(inputs, len(codes)), np.concatenate(sums), k)


def model_part(k, errors):
    """A converter for trim(): the model's chopped sums at OSR 256."""
    return lambda inputs, code: model.chopped(inputs, OSR, k, errors, code).sum


def read_conversions(path):
    """(codes, inputs, sums) of a conversion file."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"no conversion file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3:
            raise TrimError(f"{path}:{number}: expected a code, an input and S, got {text!r}")
        try:
            code, vin, word = int(fields[0]), float(fields[1]), int(fields[2])
        except ValueError:
            raise TrimError(f"{path}:{number}: {text!r} is not a code, an input and S") from None
        if not 0 <= code < CODES:
            raise TrimError(f"{path}:{number}: trim code {code} is outside 0 to {CODES - 1}")
        if not math.isfinite(vin):
            raise TrimError(f"{path}:{number}: the input is not finite")
        if not -WORD_LIMIT <= word < WORD_LIMIT:
            raise TrimError(f"{path}:{number}: S = {word} is outside the 19-bit range")
        rows.append((code, vin, word))
    if not rows:
        raise TrimError(f"{path} holds no conversions")
    codes, inputs, sums = zip(*rows)
    return np.array(codes), np.array(inputs), np.array(sums)


def write_conversions(path, codes, inputs, sums):
    lines = ["# trim code, differential input (V), chopped sum S at OSR 256"]
    lines += [f"{code} {vin:.9f} {int(word)}" for code, vin, word in zip(codes, inputs, sums)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain trim from measured chopped conversions at OSR 256.")
    parser.add_argument("conversions", help="one conversion a line: trim code, input in V, S")
    parser.add_argument("--netlists", default=ROOT / "build" / "netlist", type=Path,
                        help="schematic netlists that give the loop coefficients")
    arguments = parser.parse_args(argv)
    try:
        codes, inputs, sums = read_conversions(arguments.conversions)
        k, _ = caps.schematic_design(arguments.netlists)
        result = fit(codes, inputs, sums, k)
    except (TrimError, FileNotFoundError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2

    print(f"gain_err_pct = {result.gain_error_pct:.5f}")
    print(f"step_pct = {result.step * 100:.5f}")
    if not result.in_span:
        print(f"needed_code = {result.needed}")
        print(f"trim: a gain error of {result.gain_error_pct:+.4f}% needs trim code {result.needed}, "
              f"outside 0 to {CODES - 1}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
