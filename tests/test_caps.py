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


def split(text):
    """{cell: its .subckt text} of a netlist holding several cells."""
    return {block.split()[0]: ".subckt " + block for block in text.split(".subckt ")[1:]}


def test_units_add_up_to_their_capacitor(monkeypatch):
    monkeypatch.setattr(caps, "mim_constants", lambda root=None: KIT)
    whole, _ = caps.design(CASE.read_text())
    # Cs of each side as four 50 fF units and Ci as eight: the same 200 and 400 fF
    units = "\n".join(f"XCS{side}_{k} t b sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1" for side in "PN" for k in range(4))
    units += "\n" + "\n".join(f"XCI{side}_{k} s o sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1" for side in "PN" for k in range(8))
    text = re.sub(r"(?m)^XC[SI][PN] .*\n", "", CASE.read_text()).replace(".subckt et_int1_sc a b\n", ".subckt et_int1_sc a b\n" + units + "\n")
    split_design, _ = caps.design(text)
    assert split_design.c1 == pytest.approx(whole.c1)
    assert caps.total(caps.capacitors(text, "et_int1_sc", KIT), "CSP") == pytest.approx(200e-15)


def test_renumbered_netlist_is_refused(monkeypatch):
    monkeypatch.setattr(caps, "mim_constants", lambda root=None: KIT)
    # an extractor names devices by position, so the schematic's names are gone
    count = iter(range(1000))
    text = re.sub(r"(?m)^X\w+ ", lambda match: f"X{next(count)} ", CASE.read_text())
    with pytest.raises(ValueError):
        caps.design(text)


def test_schematic_folder_is_read(monkeypatch, tmp_path):
    monkeypatch.setattr(caps, "mim_constants", lambda root=None: KIT)
    for cell, text in split(CASE.read_text()).items():
        (tmp_path / f"{cell}.spice").write_text(text)
    coefficients, step = caps.schematic_design(tmp_path)
    assert coefficients.c1 == pytest.approx(0.5)
    assert step == pytest.approx(8 * 8 / (8 + 47 * 8) / 200)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        caps.schematic_design(tmp_path)
