import numpy as np
import pytest

from ellipse_tally import inl, model
from ellipse_tally.modulator import Coefficients

K = Coefficients()


def narrow_staircase(count, errors=model.Errors()):
    return inl.staircase(K, errors, count, span=0.0005)


def test_osr_512_staircase_is_the_chopped_word_in_volts():
    stairs, words = narrow_staircase(512)
    assert words.size > 100
    # S / (2 N (N - 1) / 2) of Vr: a missing halving doubles the slope of the transfer
    assert stairs.values == pytest.approx(0.9 * words / (512 * 511), rel=1e-12)
    assert stairs.end_line().slope == pytest.approx(1, abs=0.05)
    assert inl.check_steps(stairs, words, K, model.Errors(), 512) >= inl.CHECK_DRAWN


def test_osr_512_deviation_is_below_osr_256():
    # quantisation falls about fourfold from OSR 256 to 512 (a step takes N (N - 1) in S)
    worst = {}
    for count in (256, 512):
        stairs, _ = narrow_staircase(count)
        worst[count] = stairs.deviation(stairs.end_line()).worst / model.LSB15
    assert 0 < worst[512] < worst[256]
    assert worst[512] < 1


def test_words_that_are_not_the_model_fail():
    stairs, words = narrow_staircase(512)
    line = stairs.end_line()
    worst = np.argmax(np.abs(stairs.values - line(stairs.edges[:-1])))
    wrong = words.copy()
    wrong[worst] += 2
    with pytest.raises(RuntimeError, match="differ from the model"):
        inl.check_steps(stairs, wrong, K, model.Errors(), 512)
    with pytest.raises(RuntimeError, match="differ from the model"):
        inl.check_steps(stairs, words, K, model.Errors(), 256)
