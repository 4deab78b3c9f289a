import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ellipse_tally.seq_bench import BenchError, parse, run

CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("make_seq_cases", CASES / "make_seq_cases.py")
make_seq_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_seq_cases)
Case = make_seq_cases.Case

GOOD = """\
reset power_up pass
case ideal_p0700_osr64 osr 64 s 2824 expected 2824 pass
mismatch full_plus_osr256 run cycle 518 rst 1/1 chop 1/1 busy 0/0 done 1/1 s 65279/65280
case full_plus_osr256 osr 256 s 65279 expected 65280 FAIL
cut por_cut_p0300_osr256 pass
reset por_cut_p0300_osr256 pass
failures = 1
cases = 2
unknown_outputs = 0
"""


def test_expected_result_is_plain_minus_swapped():
    alternating = np.array([1, -1] * 32)
    minus = -np.ones(64, dtype=int)
    # D(+) = +32 and D(-) = -2016 by hand, so S = 2048; the halves swapped give -2048
    assert Case("hand", 0, alternating, minus).expected() == 2048
    assert Case("hand", 0, minus, alternating).expected() == -2048
    ones = np.ones(256, dtype=int)
    assert Case("ends", 1, ones, -ones).expected() == 65280


def test_case_text_holds_the_reset_decision_then_the_bits():
    plain = np.array([1, -1] * 32)
    lines = Case("hand", 0, plain, -plain, held=(-1, 1), idle=4, osr_flip=7).text().splitlines()
    assert lines[0] == "case hand 0 4 7 -1 -1 none -1 64"
    assert lines[1] == "half 0 " + "10" * 32
    assert lines[2] == "half 1 " + "01" * 32
    # without a held level the comparator's first decision is held over from reset
    assert Case("hand", 0, -plain, plain).text().splitlines()[1].startswith("half 0 01")


def test_case_text_names_the_unknown_input():
    plain = np.array([1, -1] * 32)
    line = Case("hand", 0, plain, -plain, idle=2, x_input="osr_sel", x_at=-3).text().splitlines()[0]
    assert line == "case hand 0 2 -1 -1 -1 osr_sel -3 64"


@pytest.mark.parametrize("x_input, x_at", [("start", -1), ("start", -4), ("osr_sel", -4), ("d", 5)])
def test_unknown_input_outside_the_case_fails(x_input, x_at):
    plain = np.array([1, -1] * 32)
    with pytest.raises(ValueError):
        Case("hand", 0, plain, -plain, idle=2, x_input=x_input, x_at=x_at).text()


def test_half_of_the_wrong_length_fails():
    with pytest.raises(ValueError):
        Case("short", 1, np.ones(64, dtype=int), -np.ones(64, dtype=int)).text()


def test_recorded_trace_decimates_to_its_codes():
    case = make_seq_cases.recorded()
    assert case.held == (1, -1)
    assert case.expected() == 1412 - (-1414)


def test_output_is_read():
    assert parse(GOOD) == {"failures": 1, "cases": 2, "unknown_outputs": 0}


@pytest.mark.parametrize("broken", [
    GOOD.replace("unknown_outputs = 0\n", ""),
    GOOD.replace("cases = 2", "cases = 3"),
    GOOD.replace("failures = 1", "failures = 0"),
    GOOD.replace("cases = 2", "cases = two"),
    GOOD + "failures = 1\n",
    GOOD.replace("reset power_up pass", "reset power_up ok"),
    GOOD.replace("FAIL\ncut", "FAIL\nFATAL: et_seq_tb.sv:154: unreadable case line\ncut"),
    GOOD.split("failures")[0],
    "",
])
def test_garbled_or_truncated_output_fails(broken):
    with pytest.raises(BenchError):
        parse(broken)


def test_garbled_case_file_fails(tmp_path):
    text = (CASES / "seq_cases.txt").read_text().replace("half 1 111", "half 1 1x1", 1)
    (tmp_path / "cases.txt").write_text(text)
    with pytest.raises(BenchError):
        run(tmp_path, tmp_path / "cases.txt")


@pytest.mark.parametrize("old, new", [(" none -1 ", " clk -1 "), (" none -1 ", " start -1 "), (" none -1 ", " ")])
def test_case_line_with_a_bad_unknown_input_fails(tmp_path, old, new):
    text = (CASES / "seq_cases.txt").read_text().replace(old, new, 1)
    (tmp_path / "cases.txt").write_text(text)
    with pytest.raises(BenchError):
        run(tmp_path, tmp_path / "cases.txt")


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(BenchError):
        run(tmp_path, tmp_path / "no_such_cases.txt")
