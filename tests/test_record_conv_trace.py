import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ellipse_tally.conv import Timing

CASES = Path(__file__).parent / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


recorder = load("record_conv_trace")
make_seq_cases = load("make_seq_cases")

TIMING = Timing()
HIGH = 1.8
# START is taken on the rise of cycle 2; after the 32-cycle WAKE and each 3-cycle reset, RST falls
# after the rises of cycles 37 and 104
FALLS = (37, 104)
LEVELS = np.random.default_rng(3).choice([-1, 1], size=180)


def point(folder, vin_fs=0.7, corner="tt", end=None):
    """A conv point folder whose conv.dat carries the decisions LEVELS: D of cycle n is held from
    the CLK fall of cycle n to the next one, so the rise of cycle n + 1 reads it."""
    end = end or TIMING.clock_stop
    time = np.arange(0, end, 5e-9)
    rst = np.full_like(time, HIGH)
    for fall in FALLS:
        rst[(time > TIMING.rise(fall) + 1.5e-9) & (time < TIMING.rise(fall + TIMING.count) + 1.5e-9)] = 0.0
    chop = np.where(time > TIMING.rise(FALLS[1] - 2) + 1.5e-9, HIGH, 0.0)
    cycle = np.floor((time - TIMING.first_rise - 0.5 * TIMING.period) / TIMING.period).astype(int)
    d = np.where(LEVELS[np.clip(cycle, 0, None)] > 0, HIGH, 0.0)
    zero = np.zeros_like(time)
    data = np.column_stack([time, d, rst, chop, zero - 300e-6, zero + 0.9, zero + 0.9, zero, zero, zero])
    (folder / "conv").mkdir(parents=True)
    np.savetxt(folder / "conv" / "conv.dat", data, fmt="%.9e", header=" ".join(recorder.COLUMNS), comments="")
    (folder / "conv" / "conv.sp").write_text(f"* chopped conversion with et_seq in the loop, vin = {vin_fs} FS\n")
    (folder / "header.spice").write_text(f"* {corner} vin_fs={vin_fs}\n")
    return folder


def expected(fall):
    return LEVELS[fall - 1], LEVELS[fall:fall + TIMING.count]


def test_recorded_trace_holds_the_known_decisions(tmp_path):
    path = tmp_path / "trace.txt"
    rows = recorder.record(point(tmp_path / "run"), path)
    assert len(rows) == 2 * (TIMING.count + 1)
    case = make_seq_cases.recorded(path)
    for index, fall in enumerate(FALLS):
        held, bits = expected(fall)
        assert case.held[index] == held
        assert list([case.plain, case.swapped][index]) == list(bits)
    # the held-over decision is the one before decision 0, never decision 0 itself
    assert rows[0] == ("plain", -1, LEVELS[FALLS[0] - 1]) and rows[1] == ("plain", 0, LEVELS[FALLS[0]])
    assert case.expected() == recorder.codes(rows)[0] - recorder.codes(rows)[1]


def test_trace_file_keeps_its_format(tmp_path):
    path = tmp_path / "trace.txt"
    recorder.record(point(tmp_path / "run"), path)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert lines[0] == f"plain -1 {LEVELS[FALLS[0] - 1]:+d}"
    assert lines[TIMING.count + 1] == f"swapped -1 {LEVELS[FALLS[1] - 1]:+d}"
    assert lines[-1] == f"swapped 63 {LEVELS[FALLS[1] + 63]:+d}"


def test_short_waveform_fails(tmp_path):
    with pytest.raises(RuntimeError):
        recorder.record(point(tmp_path / "run", end=TIMING.rise(120)), tmp_path / "trace.txt")


def test_garbled_waveform_fails(tmp_path):
    folder = point(tmp_path / "run")
    path = folder / "conv" / "conv.dat"
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(recorder.TraceError):
        recorder.record(folder, tmp_path / "trace.txt")


@pytest.mark.parametrize("columns", [recorder.COLUMNS[:-1] + ["v(xadc.v2m)"], recorder.COLUMNS[:-1]])
def test_other_columns_fail(tmp_path, columns):
    folder = point(tmp_path / "run")
    path = folder / "conv" / "conv.dat"
    lines = path.read_text().splitlines()
    lines[0] = " ".join(columns)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(recorder.TraceError):
        recorder.record(folder, tmp_path / "trace.txt")


def test_missing_waveform_fails(tmp_path):
    folder = point(tmp_path / "run")
    (folder / "conv" / "conv.dat").unlink()
    with pytest.raises(recorder.TraceError):
        recorder.record(folder, tmp_path / "trace.txt")


@pytest.mark.parametrize("vin_fs, corner", [(-0.5, "tt"), (0.7, "ss_cold")])
def test_other_point_fails(tmp_path, vin_fs, corner):
    with pytest.raises(recorder.TraceError):
        recorder.record(point(tmp_path / "run", vin_fs, corner), tmp_path / "trace.txt")
