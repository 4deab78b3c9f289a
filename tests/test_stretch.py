import pytest

from ellipse_tally import model, stretch
from ellipse_tally.modulator import Coefficients

K = Coefficients()


def test_swing_bounds_follow_c1_and_c2():
    assert stretch.bounds(K) == pytest.approx((1.5 * 0.9 * 0.5, 5 * 0.9 * 0.5 * 0.15))


def test_figures_name_their_lines(monkeypatch):
    monkeypatch.setattr(stretch, "COUNT", 32)
    found = stretch.figures(K)
    assert set(found) == {"end", "true", "fit", "swing1", "swing2", "steps"}
    assert found["end"] > 0 and found["true"] > 0 and found["steps"] > 100
    three = stretch.figures(K, threshold=0.2)
    assert three["swing1"] < found["swing1"]
    assert "end-point" in stretch.line("x", found) and "true line" in stretch.line("x", found)
    with pytest.raises(model.ParameterError):
        stretch.figures(K, threshold=(0.2, -0.2))
