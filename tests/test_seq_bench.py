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
wake ideal_p0700_osr64 pass
case ideal_p0700_osr64 osr 64 s 2824 expected 2824 pass
wake full_plus_osr512 pass
mismatch full_plus_osr512 run cycle 1062 rst 1/1 chop 1/1 pd 1/1 busy 0/0 done 1/1 err 0/0 s 261631/261632
case full_plus_osr512 osr 512 s 261631 expected 261632 FAIL
cut por_cut_p0300_osr256 pass
reset por_cut_p0300_osr256 pass
failures = 1
cases = 2
unknown_outputs = 0
wakes = 2
"""


def test_expected_result_is_plain_minus_swapped():
    alternating = np.array([1, -1] * 32)
    minus = -np.ones(64, dtype=int)
    # D(+) = +32 and D(-) = -2016 by hand, so S = 2048; the halves swapped give -2048
    assert Case("hand", 0, alternating, minus).expected() == 2048
    assert Case("hand", 0, minus, alternating).expected() == -2048
    ones = np.ones(256, dtype=int)
    assert Case("ends", 1, ones, -ones).expected() == 65280
    ones = np.ones(512, dtype=int)
    assert Case("ends", 2, ones, -ones).expected() == 512 * 511
    assert Case("ends", 2, -ones, ones).expected() == -512 * 511


def test_case_text_holds_the_reset_decision_then_the_bits():
    plain = np.array([1, -1] * 32)
    lines = Case("hand", 0, plain, -plain, held=(-1, 1), idle=4, events=((7, "flip"),)).text().splitlines()
    assert lines[0] == "case hand 0 64 4 64"
    assert lines[1] == "at 7 flip"
    assert lines[2] == "half 0 " + "10" * 32
    assert lines[3] == "half 1 " + "01" * 32
    # without a held level the comparator's first decision is held over from reset
    assert Case("hand", 0, -plain, plain).text().splitlines()[1].startswith("half 0 01")


def test_case_text_lists_the_events_in_order():
    plain = np.array([1, -1] * 128)
    events = ((-3, "unknown", "osr_sel0"), (-2, "awake", 1), (-1, "awake", 0), (40, "refuse"), (90, "por"))
    lines = Case("hand", 1, plain, -plain, idle=2, events=events).text().splitlines()
    assert lines[0] == "case hand 1 256 2 256"
    assert lines[1:6] == ["at -3 unknown osr_sel0", "at -2 awake 1", "at -1 awake 0", "at 40 refuse", "at 90 por"]


@pytest.mark.parametrize("event", [(-1, "unknown", "start"), (-4, "unknown", "start"), (-4, "unknown", "osr_sel"),
                                   (5, "unknown", "d"), (-1, "start"), (-1, "refuse"), (-1, "flip"), (-3, "por"),
                                   (5, "awake", 2), (5, "awake"), (5, "flip", 1), (5, "jump")])
def test_event_outside_the_case_fails(event):
    plain = np.array([1, -1] * 32)
    with pytest.raises(ValueError):
        Case("hand", 0, plain, -plain, idle=2, events=(event,)).text()


def test_one_power_on_reset_a_case():
    plain = np.array([1, -1] * 32)
    with pytest.raises(ValueError):
        Case("hand", 0, plain, -plain, events=((40, "por"), (50, "por"))).text()


def test_half_of_the_wrong_length_fails():
    with pytest.raises(ValueError):
        Case("short", 1, np.ones(64, dtype=int), -np.ones(64, dtype=int)).text()
    with pytest.raises(ValueError):
        Case("short", 2, np.ones(256, dtype=int), -np.ones(256, dtype=int)).text()


def test_count_must_be_one_that_silicon_can_select():
    ones = {count: np.ones(count, dtype=int) for count in (64, 256, 512)}
    # 0x selects 64 or 256, x0 64 or 512, 1x 512 (11 is refused), x1 256, xx any of the three
    assert Case("x", 0, ones[256], -ones[256], osr=256, events=((-1, "unknown", "osr_sel0"),)).selectable() == {64, 256}
    assert Case("x", 2, ones[512], -ones[512], events=((-1, "unknown", "osr_sel1"),)).selectable() == {64, 512}
    assert Case("x", 2, ones[512], -ones[512], events=((-1, "unknown", "osr_sel0"),)).selectable() == {512}
    assert Case("x", 1, ones[256], -ones[256], events=((-1, "unknown", "osr_sel1"),)).selectable() == {256}
    assert Case("x", 0, ones[512], -ones[512], osr=512,
                events=((-1, "unknown", "osr_sel"),)).selectable() == {64, 256, 512}
    # unknown away from the START sample selects nothing
    assert Case("x", 1, ones[256], -ones[256], events=((-2, "unknown", "osr_sel1"),)).selectable() == {256}
    for case in (Case("x", 1, ones[512], -ones[512], osr=512, events=((-1, "unknown", "osr_sel1"),)),
                 Case("x", 0, ones[256], -ones[256], osr=256),
                 Case("x", 3, ones[512], -ones[512], osr=512)):
        with pytest.raises(ValueError):
            case.text()


def test_every_case_of_the_file_is_written_and_unique():
    written = make_seq_cases.cases()
    names = [case.name for case in written]
    assert len(names) == len(set(names))
    text = (CASES / "seq_cases.txt").read_text()
    assert text == make_seq_cases.HEADER + "".join(case.text() for case in written)
    # the widths at OSR 512: beyond 0.5 FS in both signs, and both ends
    sums = [case.expected() for case in written if case.count == 512]
    assert max(sums) == 261632 and min(sums) == -261632
    assert any(131072 < value < 261632 for value in sums) and any(-261632 < value < -131072 for value in sums)


def test_recorded_trace_decimates_to_its_codes():
    case = make_seq_cases.recorded()
    assert case.held == (1, -1)
    assert case.expected() == 1412 - (-1414)


def test_output_is_read():
    assert parse(GOOD) == {"failures": 1, "cases": 2, "unknown_outputs": 0, "wakes": 2}


@pytest.mark.parametrize("broken", [
    GOOD.replace("unknown_outputs = 0\n", ""),
    GOOD.replace("cases = 2", "cases = 3"),
    GOOD.replace("wakes = 2", "wakes = 1"),
    GOOD.replace("wakes = 2\n", ""),
    GOOD.replace("wake full_plus_osr512 pass", "wake full_plus_osr512 FAIL"),
    GOOD.replace("osr 512 s", "osr 128 s"),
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


@pytest.mark.parametrize("old, new", [("at -3 unknown start", "at -3 unknown clk"),
                                      ("at -3 unknown start", "at -1 unknown start"),
                                      ("at -3 unknown start", "at -3 unknown"),
                                      ("at -3 unknown start", "at -9 unknown start"),
                                      ("at 42 flip", "at 42 jump"),
                                      ("at -38 awake 1", "at -38 awake 2"),
                                      ("case ideal_p0700_osr64 0 64 3", "case ideal_p0700_osr64 3 64 3"),
                                      ("case ideal_p0700_osr64 0 64 3", "case ideal_p0700_osr64 0 128 3")])
def test_case_file_with_a_bad_line_fails(tmp_path, old, new):
    text = (CASES / "seq_cases.txt").read_text()
    assert old in text
    (tmp_path / "cases.txt").write_text(text.replace(old, new, 1))
    with pytest.raises(BenchError):
        run(tmp_path, tmp_path / "cases.txt")


def bench(tmp_path, *written):
    path = tmp_path / "cases.txt"
    path.write_text("".join(case.text() for case in written))
    return run(tmp_path, path)


def test_bench_counts_each_wake(tmp_path):
    plain = make_seq_cases.ideal("plain", 0.3, 0)
    # asleep: the conversion has its WAKE; AWAKE then raises one of its own, and the START after it has none
    awake = make_seq_cases.ideal("awake", -0.6, 0, idle=36, events=((-36, "awake", 1),))
    held = make_seq_cases.ideal("held", 0.1, 0, idle=0)
    assert bench(tmp_path, plain, awake, held) == {"failures": 0, "cases": 3, "unknown_outputs": 0, "wakes": 2}


def test_bench_catches_a_wrong_result(tmp_path):
    # one decision of the last half flipped, against the S of the unflipped halves
    case = make_seq_cases.ideal("wrong", 0.7, 2)
    swapped = case.swapped.copy()
    swapped[-3] = -swapped[-3]
    wrong = make_seq_cases.Case("wrong", 2, case.plain, swapped, held=(case.plain[0], case.swapped[0]))
    # weight N - 1 - n = 2, and d moves by 2
    assert wrong.expected() - case.expected() == 4 * case.swapped[-3]
    path = tmp_path / "cases.txt"
    path.write_text(wrong.text().replace(f" {wrong.expected()}\n", f" {case.expected()}\n", 1))
    assert run(tmp_path, path) == {"failures": 1, "cases": 1, "unknown_outputs": 0, "wakes": 1}


def test_start_during_a_wake_or_an_event_after_done_voids_the_run(tmp_path):
    early = make_seq_cases.ideal("early", 0.2, 0, idle=3, events=((-4, "awake", 1),))
    with pytest.raises(BenchError):
        bench(tmp_path, early)
    late = make_seq_cases.ideal("late", 0.2, 0, events=((200, "start"),))
    with pytest.raises(BenchError):
        bench(tmp_path, late)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(BenchError):
        run(tmp_path, tmp_path / "no_such_cases.txt")
