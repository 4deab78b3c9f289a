import numpy as np
import pytest

from ellipse_tally.decimate import estimate
from ellipse_tally.modulator import Coefficients, analog_gain_residue, chopped_result, run

PLAN = Coefficients()


def test_loop_gains_of_the_plan():
    assert PLAN.loop_gains == pytest.approx((0.75, 0.2))


def test_first_steps_by_hand():
    # u = 0.63 V: d = +1, v1 = 0.5 (0.63 - 0.9), v2 waits one step for v1
    result = run(0.63, 3, PLAN)
    assert result.bits[0] == 1
    assert result.v1[1] == pytest.approx(-0.135)
    assert result.v2[1] == pytest.approx(0.0)
    assert result.v2[2] == pytest.approx(0.15 * -0.135)


def test_residue_restores_the_input():
    for u in (-0.8, -0.2, 0.05, 0.63):
        result = run(u, 64, PLAN)
        assert estimate(result.bits, 0.9) + analog_gain_residue(result, 64, PLAN) == pytest.approx(u, abs=1e-12)


def test_chopped_ideal_error_at_plus_0p7_fs():
    # one chopped half-step is 0.0496% FS; the ideal result at +0.7 FS lies 0.040% FS off
    error = (chopped_result(0.63, 64, PLAN) - 0.63) / 0.9 * 100
    assert error == pytest.approx(0.0397, abs=0.001)


def test_trim_scales_the_reference():
    plain = run(0.3, 256, PLAN)
    trimmed = run(0.3, 256, Coefficients(trim=0.008))
    # the loop balances u against Vr (1 + t), so the result shrinks by 1 / (1 + t)
    restored = estimate(trimmed.bits, 0.9) * (1 + 0.008) + analog_gain_residue(trimmed, 256, PLAN)
    assert restored == pytest.approx(0.3, abs=1e-12)
    assert not np.array_equal(plain.bits, trimmed.bits)
