"""The model's staircase search in C (plateaus.c), built with gcc on first use and loaded with ctypes.

At OSR 512 a half has about 4.7 million pieces and the numpy search takes minutes; the C search
takes the same steps in a fraction of that and gives the same pieces to the bit.
"""

import ctypes
import subprocess
import tempfile
import threading
from pathlib import Path

import numpy as np

SOURCE = Path(__file__).with_name("plateaus.c")
# fused multiply-add rounds once where numpy rounds twice; -march=native is never used here
FLAGS = ["-O2", "-fPIC", "-shared", "-ffp-contract=off", "-fno-fast-math"]

_double = ctypes.POINTER(ctypes.c_double)


class LoopParameters(ctypes.Structure):
    _fields_ = [(name, ctypes.c_double) for name in (
        "b0", "a1", "a2", "c1", "c2", "comparator_offset", "gain", "offset", "dac_main", "dac_echo", "q",
        "load1", "hold1", "load2", "hold2", "sources")] + [
        ("impedance", ctypes.c_int),
        ("drop_scale", ctypes.c_double), ("drop_gain", ctypes.c_double), ("vref_design", ctypes.c_double),
        ("chop", ctypes.c_int), ("levels", ctypes.c_int), ("level", ctypes.c_double * 2),
        ("knots1", _double), ("values1", _double), ("size1", ctypes.c_long), ("sense1", ctypes.c_double),
        ("flat1", ctypes.c_int),
        ("knots2", _double), ("values2", _double), ("size2", ctypes.c_long), ("sense2", ctypes.c_double),
        ("flat2", ctypes.c_int),
    ]


class Result(ctypes.Structure):
    _fields_ = [("edges", _double), ("codes", ctypes.POINTER(ctypes.c_int64)), ("size", ctypes.c_long),
                ("swing1", ctypes.c_double), ("swing2", ctypes.c_double), ("exact", ctypes.c_long),
                ("interpolated", ctypes.c_long), ("fallbacks", ctypes.c_long), ("failed_step", ctypes.c_long)]


_library = None
_lock = threading.Lock()


def library():
    """The compiled search; a build that fails raises, since the numpy search is far too slow for a bench."""
    global _library
    with _lock:
        if _library is None:
            with tempfile.TemporaryDirectory(prefix="et_plateaus_") as folder:
                target = Path(folder) / "plateaus.so"
                built = subprocess.run(["gcc", *FLAGS, "-o", str(target), str(SOURCE), "-lm"],
                                       capture_output=True, text=True)
                if built.returncode != 0 or not target.is_file():
                    raise RuntimeError(f"gcc could not build {SOURCE.name}: {built.stderr.strip()}")
                loaded = ctypes.CDLL(str(target))
            loaded.et_plateaus.argtypes = [ctypes.POINTER(LoopParameters), ctypes.c_long, ctypes.c_double,
                                           ctypes.c_double, ctypes.c_int, ctypes.POINTER(Result)]
            loaded.et_plateaus.restype = ctypes.c_int
            loaded.et_plateaus_free.argtypes = [ctypes.POINTER(Result)]
            loaded.et_plateaus_free.restype = None
            _library = loaded
    return _library


def _table(swing):
    knots = np.ascontiguousarray(swing._knots, dtype=float)
    values = np.ascontiguousarray(swing._values, dtype=float)
    return knots, values


def plateaus(loop, count, limit, exact_width, refinements, drop_gain, drop_scale, levels):
    """(edges, codes, swing1, swing2, exact, interpolated, fallbacks) of one half, as model.plateaus()
    gives them; a rising y that falls raises ValueError with the step."""
    k, errors = loop.k, loop.errors
    knots1, values1 = _table(loop.int1)
    knots2, values2 = _table(loop.int2)
    parameters = LoopParameters(
        b0=k.b0, a1=k.a1, a2=k.a2, c1=k.c1, c2=k.c2, comparator_offset=errors.comparator_offset,
        gain=1 + errors.gain, offset=loop.offset, dac_main=1 - errors.dac_echo, dac_echo=errors.dac_echo,
        q=loop.q, load1=loop.load1, hold1=loop.hold1, load2=loop.load2, hold2=loop.hold2,
        sources=k.vref * (1 + errors.reference_error), impedance=int(errors.reference_impedance != 0),
        drop_scale=drop_scale, drop_gain=drop_gain, vref_design=k.vref, chop=int(bool(loop.chop)),
        levels=len(levels), level=(ctypes.c_double * 2)(*(tuple(levels) + (0.0,))[:2]),
        knots1=knots1.ctypes.data_as(_double), values1=values1.ctypes.data_as(_double), size1=knots1.size,
        sense1=loop.int1.sense, flat1=int(loop.int1.flat),
        knots2=knots2.ctypes.data_as(_double), values2=values2.ctypes.data_as(_double), size2=knots2.size,
        sense2=loop.int2.sense, flat2=int(loop.int2.flat))

    result = Result()
    status = library().et_plateaus(ctypes.byref(parameters), count, limit, exact_width, refinements,
                                   ctypes.byref(result))
    if status == -1:
        raise ValueError(result.failed_step)
    if status != 0:
        raise RuntimeError(f"the compiled staircase search failed ({'out of memory' if status == -2 else status})")
    try:
        edges = np.ctypeslib.as_array(result.edges, (result.size + 1,)).copy()
        codes = np.ctypeslib.as_array(result.codes, (result.size,)).copy()
    finally:
        library().et_plateaus_free(ctypes.byref(result))
    return edges, codes, result.swing1, result.swing2, result.exact, result.interpolated, result.fallbacks
