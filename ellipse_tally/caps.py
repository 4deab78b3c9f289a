"""Capacitor values and loop coefficients, read from the schematic netlists.

An extracted netlist renumbers its devices, so values are always read from the schematics in
build/netlist, which LVS holds to the layout.
"""

import os
import re
from pathlib import Path

from .modulator import Coefficients

KIT_CAP_PARAMETERS = "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def mim_constants(pdk_root=None):
    """(capacitance per um^2, growth of W and L in um) of the kit's MIM model at its nominal corner."""
    text = Path(pdk_root or os.environ["PDK_ROOT"], KIT_CAP_PARAMETERS).read_text()

    def first(name):
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
        if not match:
            raise ValueError(f"the kit's capacitor parameters have no {name}")
        return float(match[1])

    return first("sw_cap_mim_ca"), first("sw_cap_mim_dw") * 1e6


def subcircuits(text):
    """{name: [element lines]} of a SPICE text, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in text.split("\n"):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = found.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current.append(line)
    return found


def capacitors(text, cell, constants):
    """{instance name without its X: farads} of the MIM capacitors in one cell."""
    cells = subcircuits(text)
    if cell not in cells:
        raise ValueError(f"the netlist has no subcircuit {cell}")
    per_area, growth = constants
    found = {}
    for line in cells[cell]:
        words = line.split()
        if MIM not in (word.lower() for word in words):
            continue
        sizes = {key.lower(): float(value) for key, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line)}
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"{words[0]} in {cell} has no plain W and L")
        found[words[0][1:].upper()] = per_area * (sizes["w"] + growth) * (sizes["l"] + growth)
    return found


def total(table, name):
    """One capacitor, or the sum of its units NAME_0, NAME_1, ..."""
    found = [value for key, value in table.items() if re.fullmatch(rf"{name}(_\d+)?", key)]
    if not found:
        raise ValueError(f"no capacitor {name}")
    if name in table and len(found) > 1:
        raise ValueError(f"{name} is both one capacitor and a set of units")
    return sum(found)


def design(text, pdk_root=None, code=16):
    """The loop coefficients and the trim step of the netlists in text."""
    constants = mim_constants(pdk_root)
    int1 = capacitors(text, "et_int1_sc", constants)
    int2 = capacitors(text, "et_int2_sc", constants)
    adder = capacitors(text, "et_adder", constants)

    def pair(table, name):
        return (total(table, name + "P") + total(table, name + "N")) / 2

    sampling = pair(int1, "CS")
    units = [value for name, value in int1.items() if re.fullmatch(r"C[FG]P\d+(_\d+)?", name)]
    if len(units) != 47:
        raise ValueError(f"the trim array holds {len(units)} units on one side, not 47")
    bridge = total(int1, "CBP")
    step = min(units) * bridge / (bridge + sum(units)) / sampling
    b0 = pair(adder, "CB0")
    return Coefficients(c1=sampling / pair(int1, "CI"), c2=pair(int2, "CS2") / pair(int2, "CI2"),
                        b0=1.0, a1=pair(adder, "CA1") / b0, a2=pair(adder, "CA2") / b0,
                        trim=(16 - code) * step), step


def schematic_design(folder="build/netlist", pdk_root=None, code=16):
    """design() of the schematic netlists of the three capacitor cells."""
    cells = ["et_int1_sc", "et_int2_sc", "et_adder"]
    paths = [Path(folder, f"{cell}.spice") for cell in cells]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise FileNotFoundError(f"schematic netlists missing (make netlist): {', '.join(missing)}")
    return design("\n".join(path.read_text() for path in paths), pdk_root, code)
