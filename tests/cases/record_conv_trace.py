"""Records the decisions of a transistor conv run as a sequencer case:
PYTHONPATH=. python3 tests/cases/record_conv_trace.py RUN_FOLDER

RUN_FOLDER holds plain/conv.dat and swapped/conv.dat of one conv point. The waveforms stay out
of the repository; only the decisions are kept.
"""

import sys
from pathlib import Path

import numpy as np

from ellipse_tally.conv import Timing, decisions
from ellipse_tally.decimate import coi2

HERE = Path(__file__).parent
NAME = "conv_tt_p07_osr64.txt"
VDDD = 1.8
HEADER = """\
# recorded by tests/cases/record_conv_trace.py from the two halves of a transistor conv run at tt,
# +0.7 FS, OSR 64, made at commit d3e61ae by
#   signoff sim signoff/ellipse_tally.toml conv --corner tt
# D is read with ellipse_tally.conv.Timing().samples() and ellipse_tally.conv.decisions at VDDD / 2.
# n = -1 is the decision held over from reset, read on the CLK rise that ends the reset.
# columns: half, n, d
"""


def record(folder):
    timing = Timing()
    offset = timing.samples()[0] - timing.rise(timing.start + 1)
    instants = np.concatenate([[timing.rise(timing.start) + offset], timing.samples()])
    lines, codes = [], []
    for half in ("plain", "swapped"):
        data = np.loadtxt(folder / half / "conv.dat", skiprows=1)
        if data.ndim != 2 or data.shape[1] < 2 or data[-1, 0] < instants[-1]:
            raise RuntimeError(f"{half}/conv.dat does not cover the conversion")
        bits = decisions(data[:, 0], data[:, 1], instants, VDDD / 2)
        lines += [f"{half} {n} {bit:+d}\n" for n, bit in enumerate(bits, -1)]
        codes.append(coi2(bits[1:]))
    (HERE / NAME).write_text(HEADER + "".join(lines))
    return codes


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    plain, swapped = record(Path(sys.argv[1]))
    print(f"code_plain = {plain}\ncode_swapped = {swapped}\ns = {plain - swapped}")
