"""Records the decisions of a transistor conv run as the sequencer's trace case:
PYTHONPATH=. python3 tests/cases/record_conv_trace.py POINT_FOLDER [TRACE]

POINT_FOLDER is the run folder of the conv point at tt and +0.7 FS (it holds header.spice,
conv/conv.sp and conv/conv.dat), for example build/sim-NAME/spec/conv/tt_vin_fs_0.7. TRACE
defaults to the committed conv_tt_p07_osr64.txt. The waveform stays out of the repository.
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ellipse_tally.conv import Timing, decisions, halves, reading
from ellipse_tally.decimate import coi2

HERE = Path(__file__).parent
TRACE = HERE / "conv_tt_p07_osr64.txt"
CORNER = "tt"
VIN_FS = 0.7
VDDD = 1.8
COLUMNS = ["time", "v(d)", "v(rst)", "v(chop)", "i(vdda)", "v(xadc.v2p)", "v(xadc.v2n)", "i(vddd)", "i(vrefp)", "i(vrefn)"]
HEADER = """\
# recorded by tests/cases/record_conv_trace.py from a transistor conv run at tt, +0.7 FS, OSR 64,
# made at commit {commit} by
#   signoff sim signoff/ellipse_tally.toml conv --corner tt --at vin_fs=0.7
# D is read from conv.dat with ellipse_tally.conv.halves and ellipse_tally.conv.decisions at VDDD / 2.
# n = -1 is the decision held over from reset, read on the CLK rise after which RST falls.
# columns: half, n, d
"""


class TraceError(RuntimeError):
    pass


def check_point(folder):
    """The run must be the trace's own point: tt and +0.7 FS."""
    try:
        title = (folder / "conv" / "conv.sp").read_text().splitlines()[0]
        corner = (folder / "header.spice").read_text().split()[1]
    except (OSError, IndexError) as error:
        raise TraceError(f"{folder} is not a conv point folder: {error}") from error
    match = re.search(r"vin = (\S+) FS$", title)
    if not match or float(match[1]) != VIN_FS or corner != CORNER:
        raise TraceError(f"{folder} is not the {CORNER}, +{VIN_FS} FS point ({title!r}, corner {corner!r})")


def load(path):
    """conv.dat as an array, its columns checked by name."""
    try:
        with open(path) as file:
            names = file.readline().split()
            data = np.loadtxt(file, ndmin=2)
    except (OSError, ValueError) as error:
        raise TraceError(f"cannot read {path}: {error}") from error
    if names != COLUMNS or data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
        raise TraceError(f"{path} does not hold the columns {' '.join(COLUMNS)}")
    return data


def trace(data, timing=Timing(), threshold=VDDD / 2):
    """[(half, n, d)] for n = -1 .. count - 1 of each half."""
    rows = []
    for half, (bits, fall, _) in zip(("plain", "swapped"), halves(data, timing, threshold)):
        held = decisions(data[:, 0], data[:, 1], [reading(timing, timing.cycle(fall), -1)], threshold)[0]
        rows += [(half, n, int(bit)) for n, bit in enumerate([held, *bits], -1)]
    return rows


def codes(rows):
    return [coi2(np.array([bit for name, n, bit in rows if name == half and n >= 0])) for half in ("plain", "swapped")]


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=HERE, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise TraceError(f"no commit to name: {error}") from error


def record(folder, path=TRACE):
    folder = Path(folder)
    check_point(folder)
    rows = trace(load(folder / "conv" / "conv.dat"))
    Path(path).write_text(HEADER.format(commit=commit()) + "".join(f"{half} {n} {bit:+d}\n" for half, n, bit in rows))
    return rows


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    plain, swapped = codes(record(*sys.argv[1:]))
    print(f"code_plain = {plain}\ncode_swapped = {swapped}\ns = {plain - swapped}")
