import re
from pathlib import Path

import pytest

from ellipse_tally import caps

CASE = Path(__file__).parent / "cases" / "caps_small.spice"
# 2 fF/um^2 on W and L grown by 0.15 um, as the kit's nominal MIM model
KIT = (2e-15, 0.15)


def test_values_of_round_sizes(monkeypatch):
    monkeypatch.setattr(caps, "mim_constants", lambda root=None: KIT)
    found = caps.capacitors(CASE.read_text(), "et_int1_sc", KIT)
    assert found["CSP"] == pytest.approx(200e-15)
    assert found["CIP"] == pytest.approx(400e-15)
    assert found["CBP"] == pytest.approx(8e-15)


def test_coefficients_and_trim_step(monkeypatch):
    monkeypatch.setattr(caps, "mim_constants", lambda root=None: KIT)
    coefficients, step = caps.design(CASE.read_text())
    assert coefficients.c1 == pytest.approx(0.5)
    assert coefficients.c2 == pytest.approx(0.125)
    assert coefficients.a1 == pytest.approx(2.0)
    assert coefficients.a2 == pytest.approx(3.0)
    # 8 fF units behind an 8 fF bridge with 47 units: 8 x 8 / (8 + 376) fF over 200 fF
    assert step == pytest.approx(8 * 8 / (8 + 47 * 8) / 200)
    coded, _ = caps.design(CASE.read_text(), code=0)
    assert coded.trim == pytest.approx(16 * step)


def test_kit_constants_are_read():
    per_area, growth = caps.mim_constants()
    assert per_area == pytest.approx(2e-15)
    assert growth == pytest.approx(0.15)


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        caps.capacitors(CASE.read_text(), "et_nothing", KIT)


def test_short_trim_array_fails(monkeypatch):
    monkeypatch.setattr(caps, "mim_constants", lambda root=None: KIT)
    text = re.sub(r"(?m)^XCGP4_1[45] .*\n", "", CASE.read_text())
    with pytest.raises(ValueError):
        caps.design(text)
