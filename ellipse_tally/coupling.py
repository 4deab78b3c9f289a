"""Wiring capacitance of Int1's drawn differential pairs to the clock phases and to the static
nets, P side against N side, from Magic's extracted netlists.

    python3 -m ellipse_tally.coupling build/extracted/et_int1_sc.spice build/extracted/et_int1_ota.spice

`make coupling` extracts both cells first and prints the same tables.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# each pair is (P side, N side); in the SC network OUTN is the far plate of SUMP's Ci
CELLS = {
    "et_int1_sc": {
        "pairs": [("SUMP", "SUMN"), ("OUTN", "OUTP"), ("tp", "tn"), ("bp", "bn"), ("xp", "xn"), ("fp", "fn"),
                  ("INP", "INN")],
        "clocks": ["P1", "P1D", "P1DB", "P2", "P2DP", "P2DPB", "P2DN", "P2DNB", "RST", "RSTB"],
        "static": ["VSS", "VDDA", "REFP", "REFN", "VCMI"],
    },
    "et_int1_ota": {
        "pairs": [("INP", "INN"), ("fp", "fn"), ("g2p", "g2n"), ("zp", "zn"), ("OUTP", "OUTN"), ("rpt", "rnt"),
                  ("rpb", "rnb")],
        "clocks": ["P1", "P1B", "P2", "P2B", "RST", "RSTB"],
        "static": ["VSS", "VDDA", "IB", "VCMO"],
    },
}

SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def farads(word):
    match = VALUE.match(word)
    if not match:
        raise ValueError(f"no capacitance in {word!r}")
    unit = match[2].lower()
    if unit.endswith("f") and len(unit) > 1:
        unit = unit[:-1]
    if unit not in SCALE:
        raise ValueError(f"unknown unit in {word!r}")
    return float(match[1]) * SCALE[unit]


def read(text):
    """(cell name, {net: {other net: farads}}) of the one subcircuit in an extracted netlist."""
    text = re.sub(r"\n\+", " ", text)
    cells = re.findall(r"(?mi)^\.subckt\s+(\S+)", text)
    if len(cells) != 1:
        raise ValueError(f"expected one subcircuit, found {len(cells)}")
    coupling = defaultdict(lambda: defaultdict(float))
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line without two nets and a value: {line!r}")
        first, second, value = words[1], words[2], farads(words[3])
        if first == second:
            continue
        coupling[first][second] += value
        coupling[second][first] += value
    if not coupling:
        raise ValueError(f"no wiring capacitance in {cells[0]}")
    return cells[0], coupling


def to(coupling, net, group):
    return sum(value for other, value in coupling[net].items() if other in group)


def table(cell, coupling):
    """Rows (P net, N net, clocks P, clocks N, static P, static N) in farads."""
    if cell not in CELLS:
        raise ValueError(f"no pairs are listed for {cell}")
    setting = CELLS[cell]
    rows = []
    for positive, negative in setting["pairs"]:
        for net in (positive, negative):
            if net not in coupling:
                raise ValueError(f"{cell} has no net {net}")
        rows.append((positive, negative,
                     to(coupling, positive, setting["clocks"]), to(coupling, negative, setting["clocks"]),
                     to(coupling, positive, setting["static"]), to(coupling, negative, setting["static"])))
    return rows


def detail(cell, coupling, net):
    """{clock: farads} of one net."""
    return {clock: coupling[net].get(clock, 0.0) for clock in CELLS[cell]["clocks"]}


def report(path, show_detail=False):
    cell, coupling = read(Path(path).read_text())
    rows = table(cell, coupling)
    setting = CELLS[cell]
    lines = [f"{cell} ({path}), fF",
             f"clocks: {' '.join(setting['clocks'])}; static: {' '.join(setting['static'])}",
             f"{'P':>5} {'N':>5} {'clocks P':>9} {'clocks N':>9} {'P - N':>7} {'static P':>9} {'static N':>9} {'P - N':>7}"]
    for positive, negative, clock_p, clock_n, static_p, static_n in rows:
        femto = [value * 1e15 for value in (clock_p, clock_n, clock_p - clock_n, static_p, static_n, static_p - static_n)]
        lines.append(f"{positive:>5} {negative:>5} {femto[0]:9.2f} {femto[1]:9.2f} {femto[2]:7.2f} "
                     f"{femto[3]:9.2f} {femto[4]:9.2f} {femto[5]:7.2f}")
        if show_detail:
            for net in (positive, negative):
                parts = " ".join(f"{clock} {value * 1e15:.2f}" for clock, value in detail(cell, coupling, net).items())
                lines.append(f"{'':>11} {net}: {parts}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--detail", action="store_true", help="each clock's share under each net")
    args = parser.parse_args(argv)
    for path in args.netlists:
        if not path.is_file():
            sys.exit(f"coupling: no extracted netlist at {path}")
    print("\n\n".join(report(path, args.detail) for path in args.netlists))


if __name__ == "__main__":
    main()
