from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ellipse_tally import kernel, model
from ellipse_tally.modulator import Coefficients

from test_model import nonlinear_errors

K = Coefficients()
FS = model.FULL_SCALE


def same(first, second):
    return (np.array_equal(first.edges, second.edges) and np.array_equal(first.codes, second.codes)
            and (first.swing1, first.swing2) == (second.swing1, second.swing2)
            and (first.exact_roots, first.interpolated_roots, first.fallbacks)
            == (second.exact_roots, second.interpolated_roots, second.fallbacks))


@pytest.mark.parametrize("errors, chop, code, threshold", [
    (model.Errors(), 0, 16, None),
    (nonlinear_errors(), 0, 16, None),
    (nonlinear_errors(), 1, 16, None),
    (replace(nonlinear_errors(), trim_weights=model.nominal_weights(0.00052), dac_echo=-0.00085), 0, 3, None),
    (model.Errors(), 0, 16, 0.25),
    (nonlinear_errors(), 1, 16, (-0.2, 0.15)),
])
def test_the_compiled_search_gives_the_numpy_pieces_to_the_bit(errors, chop, code, threshold):
    for count in (16, 40):
        compiled = model.plateaus(count, K, errors, chop, code, threshold)
        reference = model.plateaus_numpy(count, K, errors, chop, code, threshold)
        assert compiled.codes.size > count
        assert same(compiled, reference)


def test_the_compiled_search_at_osr_512():
    # a narrow span keeps the numpy search short; its pieces still run through all 512 steps
    span = 0.0005
    errors = nonlinear_errors()
    compiled = model.plateaus(512, K, errors, span=span)
    assert compiled.codes.size > 100
    assert same(compiled, model.plateaus_numpy(512, K, errors, span=span))
    # a narrow piece takes its cut by a straight line between its ends, so a sliver may carry the
    # next piece's last decision
    middle = (compiled.edges[:-1] + compiled.edges[1:]) / 2
    wrong = np.nonzero(model.half(middle, 512, K, errors).code != compiled.codes)[0]
    assert wrong.size <= compiled.codes.size // 1000
    assert np.all(np.diff(compiled.edges)[wrong] < 1e-9)
    assert np.all(np.abs(compiled.codes) <= 512 * 511 // 2)


def test_a_falling_loop_fails_in_both_searches():
    backwards = Coefficients(b0=-1.0)
    with pytest.raises(model.ParameterError, match="falls"):
        model.plateaus(16, backwards)
    with pytest.raises(model.ParameterError, match="falls"):
        model.plateaus_numpy(16, backwards)


def test_refused_parameters_fail():
    loop = model.Loop(K, model.Errors())
    for count, refinements in ((0, 4), (16, 0)):
        with pytest.raises(RuntimeError, match="failed"):
            kernel.plateaus(loop, count, 0.81, 1e-4, refinements, 0.0, 0.0, (0.0,))


def test_a_search_that_cannot_be_built_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kernel, "_library", None)
    monkeypatch.setattr(kernel, "SOURCE", Path(tmp_path) / "missing.c")
    with pytest.raises(RuntimeError, match="could not build"):
        model.plateaus(16, K)
