import numpy as np
import pytest

from ellipse_tally import linearity
from ellipse_tally.linearity import LinearityError, Line, Samples, Staircase, TRUE_LINE

STEPS = 20000


def sampled_staircase(function, steps=STEPS, span=1.0):
    edges = np.linspace(-span, span, steps + 1)
    return Staircase(edges, function((edges[:-1] + edges[1:]) / 2))


def test_bow_against_the_end_point_and_the_best_fit_line():
    bow = 0.01
    width = 2.0 / STEPS
    stairs = sampled_staircase(lambda u: u + bow * u ** 2)
    end = stairs.deviation(stairs.end_line())
    # the line through the ends is u + bow, so the parabola sits bow below it in the middle
    assert end.worst == pytest.approx(bow, abs=width)
    # the steps near the vertex differ by less than their width, so the worst edge is one of them
    assert end.signed < 0 and abs(end.at) < 0.1
    # least squares puts the line bow / 3 above the vertex: 2 bow / 3 off at the ends
    fit = stairs.fit_line()
    assert fit.intercept == pytest.approx(bow / 3, abs=1e-6)
    assert fit.slope == pytest.approx(1, abs=1e-6)
    assert stairs.deviation(fit).worst == pytest.approx(2 * bow / 3, abs=width)
    assert abs(stairs.deviation(fit).at) == pytest.approx(1, abs=2 * width)


def test_bow_of_the_other_sign():
    stairs = sampled_staircase(lambda u: u - 0.004 * u ** 2)
    end = stairs.deviation(stairs.end_line())
    assert end.signed == pytest.approx(0.004, abs=2.0 / STEPS)


def test_a_uniform_quantiser_is_half_a_step_off_the_true_line_at_its_edges():
    step = 0.01
    codes = np.arange(-50, 51)
    edges = np.concatenate([[-0.505], (codes[:-1] + 0.5) * step, [0.505]])
    stairs = Staircase(edges, codes * step)
    assert stairs.deviation(TRUE_LINE).worst == pytest.approx(step / 2, rel=1e-9)
    # a grid through the middle of every step sees none of it
    middle = (edges[:-1] + edges[1:]) / 2
    assert np.max(np.abs(codes * step - middle)[1:-1]) < 1e-12


def test_the_worse_edge_is_taken_on_either_side():
    edges = np.array([0.0, 1.0, 2.0, 3.0])
    low = Staircase(edges, np.array([0.5, 1.2, 2.5])).deviation(Line(0, 1))
    assert (low.worst, low.signed, low.at) == pytest.approx((0.8, -0.8, 2.0))
    high = Staircase(edges, np.array([0.5, 1.8, 2.5])).deviation(Line(0, 1))
    assert (high.worst, high.signed, high.at) == pytest.approx((0.8, 0.8, 1.0))


def test_the_end_point_line_passes_through_the_end_results():
    stairs = Staircase(np.array([-1.0, 0.0, 1.0]), np.array([-0.9, 1.1]))
    line = stairs.end_line()
    assert line(-1.0) == pytest.approx(-0.9)
    assert line(1.0) == pytest.approx(1.1)


def test_envelope_keeps_the_largest_deviation_of_each_bin():
    stairs = sampled_staircase(lambda u: u + 0.01 * u ** 2, steps=2000)
    line = stairs.end_line()
    centres, envelope = stairs.envelope(line, 101)
    assert centres.size == 101
    assert np.max(np.abs(envelope)) == pytest.approx(stairs.deviation(line).worst, rel=1e-12)
    assert stairs.deviation(line).signed in envelope
    assert np.all(envelope[:40] > envelope[50])


def test_samples_of_a_smooth_bow():
    inputs = np.linspace(-1, 1, 2001)
    samples = Samples(inputs, inputs + 0.003 * inputs ** 2)
    assert samples.deviation(samples.end_line()).worst == pytest.approx(0.003, rel=1e-9)
    assert samples.deviation(samples.fit_line()).worst == pytest.approx(0.002, rel=1e-3)


def test_garbled_transfers_fail():
    with pytest.raises(LinearityError):
        Staircase(np.array([0.0, 1.0]), np.array([0.0, 1.0]))
    with pytest.raises(LinearityError):
        Staircase(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0]))
    with pytest.raises(LinearityError):
        Staircase(np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan]))
    with pytest.raises(LinearityError):
        Staircase(np.array([0.0, 0.0]), np.array([1.0]))
    with pytest.raises(LinearityError):
        Samples(np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 2.0]))
    with pytest.raises(LinearityError):
        Samples(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0]))
    with pytest.raises(LinearityError):
        linearity.Samples(np.array([0.0, 1.0, np.inf]), np.array([0.0, 1.0, 2.0]))
