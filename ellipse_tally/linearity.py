"""Deviation of a transfer from a straight line: the line through its ends, its least-squares
line, or the true line (result = input).

A decimated result is a staircase, constant between the inputs where a decision changes, and its
largest deviation from a line lies at the edge of a step. A staircase is therefore judged at both
edges of every step, never on an input grid, which would miss most edges. A smooth transfer (the
analog result) is judged at its samples.
"""

from dataclasses import dataclass

import numpy as np


class LinearityError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    intercept: float
    slope: float

    def __call__(self, u):
        return self.intercept + self.slope * np.asarray(u)


TRUE_LINE = Line(0.0, 1.0)


@dataclass(frozen=True)
class Deviation:
    worst: float          # largest magnitude, in the units of the results
    signed: float
    at: float             # the input where it lies


def _checked(name, values, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or (size is not None and values.size != size):
        raise LinearityError(f"{name} must be one row of {size if size is not None else 'some'} values")
    if not np.all(np.isfinite(values)):
        raise LinearityError(f"{name} holds a value that is not finite")
    return values


def _largest(deviation, inputs):
    index = int(np.argmax(np.abs(deviation)))
    return Deviation(float(abs(deviation[index])), float(deviation[index]), float(inputs[index]))


@dataclass(frozen=True)
class Staircase:
    """Results values[i] for every input from edges[i] to edges[i + 1]."""

    edges: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        values = _checked("a staircase's values", self.values)
        edges = _checked("a staircase's edges", self.edges, values.size + 1)
        if values.size < 1:
            raise LinearityError("a staircase needs one step at least")
        if np.any(np.diff(edges) < 0) or edges[-1] <= edges[0]:
            raise LinearityError("a staircase's edges must rise")
        object.__setattr__(self, "edges", edges)
        object.__setattr__(self, "values", values)

    def end_line(self):
        """The line through the results at the first and the last input."""
        slope = (self.values[-1] - self.values[0]) / (self.edges[-1] - self.edges[0])
        return Line(self.values[0] - slope * self.edges[0], slope)

    def fit_line(self):
        """The line that least-squares fits the staircase over its whole span (an integral, not a grid)."""
        centre = (self.edges[0] + self.edges[-1]) / 2
        low, high = self.edges[:-1] - centre, self.edges[1:] - centre
        width = high - low
        first = (high ** 2 - low ** 2) / 2
        second = (high ** 3 - low ** 3) / 3
        matrix = np.array([[width.sum(), first.sum()], [first.sum(), second.sum()]])
        right = np.array([np.sum(self.values * width), np.sum(self.values * first)])
        intercept, slope = np.linalg.solve(matrix, right)
        return Line(intercept - slope * centre, slope)

    def deviation(self, line):
        """The largest deviation from line, over both edges of every step."""
        left = self.values - line(self.edges[:-1])
        right = self.values - line(self.edges[1:])
        both = np.where(np.abs(left) >= np.abs(right), left, right)
        where = np.where(np.abs(left) >= np.abs(right), self.edges[:-1], self.edges[1:])
        return _largest(both, where)

    def envelope(self, line, bins):
        """(bin centres, the deviation of largest magnitude among the steps whose worse edge lies in
        each bin, zero where none does): a transfer of a million steps in a plottable size."""
        left = self.values - line(self.edges[:-1])
        right = self.values - line(self.edges[1:])
        take_left = np.abs(left) >= np.abs(right)
        deviation = np.where(take_left, left, right)
        where = np.where(take_left, self.edges[:-1], self.edges[1:])
        span = self.edges[-1] - self.edges[0]
        index = np.clip(((where - self.edges[0]) / span * bins).astype(np.int64), 0, bins - 1)
        order = np.argsort(np.abs(deviation), kind="stable")
        found = np.zeros(bins)
        found[index[order]] = deviation[order]
        centres = self.edges[0] + (np.arange(bins) + 0.5) * span / bins
        return centres, found


@dataclass(frozen=True)
class Samples:
    """A smooth transfer known at its samples."""

    inputs: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        inputs = _checked("the inputs", self.inputs)
        values = _checked("the results", self.values, inputs.size)
        if inputs.size < 3 or np.any(np.diff(inputs) <= 0):
            raise LinearityError("samples need three rising inputs at least")
        object.__setattr__(self, "inputs", inputs)
        object.__setattr__(self, "values", values)

    def end_line(self):
        slope = (self.values[-1] - self.values[0]) / (self.inputs[-1] - self.inputs[0])
        return Line(self.values[0] - slope * self.inputs[0], slope)

    def fit_line(self):
        slope, intercept = np.polyfit(self.inputs, self.values, 1)
        return Line(intercept, slope)

    def deviation(self, line):
        return _largest(self.values - line(self.inputs), self.inputs)
