import os
import stat

import numpy as np
import pytest

from ellipse_tally import trim_weights
from ellipse_tally.trim_weights import (MEASURED, charges, code_charges, figures, gain_changes, parse,
                                        weights)

UNIT = 0.0005


def ideal_transfers(unit=UNIT, bit_scale=(1, 1, 1, 1, 1)):
    """Transfers of an array whose charge at code c is 1 + (16 - c) unit, split over both decisions."""
    transfers = {}
    for code in MEASURED:
        taken = sum(scale * (1 << bit) for bit, scale in enumerate(bit_scale) if code >> bit & 1)
        charge = 1 + (16 - taken) * unit
        transfers["high", code] = complex(-charge / 2, 1e-4)
        transfers["low", code] = complex(charge / 2, -1e-4)
    return transfers


def log_of(transfers, skip=None, replace=None):
    lines = ["out_cm_err = 1.0e-05", "out_diff = -2.0e-06", "sum_cm = 0.5", "ctl = 0.74"]
    for (decision, code), value in transfers.items():
        lines.append(f"re_{decision}_{code} = {value.real:.15e}")
        lines.append(f"im_{decision}_{code} = {value.imag:.15e}")
    lines = [line for line in lines if not (skip and line.startswith(skip + " "))]
    if replace:
        lines = [replace[1] if line.startswith(replace[0] + " ") else line for line in lines]
    return "Circuit: * trim array\n" + "\n".join(lines) + "\n"


def test_known_span_and_steps():
    transfers, _ = parse(log_of(ideal_transfers()))
    zero, bit_weights = weights(charges(transfers))
    assert abs(zero) == pytest.approx(1.008, rel=1e-6)
    assert [abs(weight) for weight in bit_weights] == pytest.approx([UNIT * (1 << bit) for bit in range(5)], rel=1e-6)

    results = figures(gain_changes(code_charges(zero, bit_weights)))
    # 1 / (1 + 16 s) - 1 and 1 / (1 - 15 s) - 1 with s = 0.05%
    assert results["low_pct"] == pytest.approx(-0.793651, abs=1e-6)
    assert results["high_pct"] == pytest.approx(0.755668, abs=1e-6)
    assert results["step_min_pct"] == pytest.approx(0.049234, abs=1e-6)
    assert results["step_max_pct"] == pytest.approx(0.050733, abs=1e-6)


def test_code_16_is_the_reference():
    every = code_charges(1.008, [UNIT * (1 << bit) for bit in range(5)])
    changes = gain_changes(every)
    assert changes[16] == 0
    assert np.all(np.diff(changes) > 0)


def test_inverted_trim_gives_negative_steps():
    every = code_charges(1 - 16 * UNIT, [-UNIT * (1 << bit) for bit in range(5)])
    results = figures(gain_changes(every))
    assert results["low_pct"] > 0 > results["high_pct"]
    assert results["step_min_pct"] < 0
    assert results["step_max_pct"] > 0


def test_worst_step_in_either_order():
    rising = np.linspace(-0.8, 0.75, 32)
    steps = np.diff(rising)
    wide = rising.copy()
    wide[1:] += 0.03
    narrow = rising.copy()
    narrow[:31] += 0.02
    assert figures(wide)["step_max_pct"] == pytest.approx(steps[0] + 0.03)
    assert figures(wide[::-1] * -1)["step_max_pct"] == pytest.approx(steps[0] + 0.03)
    assert figures(narrow)["step_min_pct"] == pytest.approx(steps[0] - 0.02)
    assert figures(narrow[::-1] * -1)["step_min_pct"] == pytest.approx(steps[0] - 0.02)


def test_doubled_bit_moves_its_step():
    transfers, _ = parse(log_of(ideal_transfers(bit_scale=(2, 1, 1, 1, 1))))
    zero, bit_weights = weights(charges(transfers))
    steps = np.diff(gain_changes(code_charges(zero, bit_weights)))
    # codes 1 and 2 then give the same gain
    assert steps[0] == pytest.approx(2 * 0.049234, rel=1e-3)
    assert steps[1] == pytest.approx(0, abs=1e-9)
    assert figures(gain_changes(code_charges(zero, bit_weights)))["step_min_pct"] < 0.04


def test_deck_sets_each_code_and_decision():
    text = trim_weights.deck("header.spice", "cells.spice")
    runs = text.split("ac lin")[0:-1]
    assert len(runs) == 2 * len(MEASURED)
    # decision low, code 31
    last = runs[-1].split("print")[-1]
    assert "alter @vp2dp[dc] = 0" in last and "alter @vp2dn[dc] = $&vdddc" in last
    assert all(f"alter @vtrim{bit}[dc] = $&vdddc" in last for bit in range(5))
    # decision high, code 2
    third = runs[2].split("print")[-1]
    assert "alter @vp2dp[dc] = $&vdddc" in third and "alter @vp2dnb[dc] = $&vdddc" in third
    assert "alter @vtrim1[dc] = $&vdddc" in third and "alter @vtrim0[dc] = 0" in third


def test_missing_line_fails():
    with pytest.raises(RuntimeError, match="re_low_8"):
        parse(log_of(ideal_transfers(), skip="re_low_8"))
    with pytest.raises(RuntimeError, match="out_cm_err"):
        parse(log_of(ideal_transfers(), skip="out_cm_err"))


def test_garbled_value_fails():
    for garbled in ("im_high_31 = nan", "im_high_31 = 1.2.3e-4", "im_high_31 = "):
        with pytest.raises(RuntimeError, match="im_high_31"):
            parse(log_of(ideal_transfers(), replace=("im_high_31", garbled)))


def test_repeated_line_fails():
    text = log_of(ideal_transfers())
    with pytest.raises(RuntimeError, match="twice"):
        parse(text + "re_high_0 = 0.5\n")


def test_nonfinite_gains_fail():
    changes = np.zeros(32)
    changes[5] = np.nan
    with pytest.raises(ValueError):
        figures(changes)
    with pytest.raises(ValueError):
        figures(np.zeros(31))


def fake_ngspice(folder, text, code=0):
    """An ngspice that prints a fixed log and exits with code."""
    (folder / "log.txt").write_text(text)
    program = folder / "bin" / "ngspice"
    program.parent.mkdir(exist_ok=True)
    program.write_text(f"#!/bin/sh\ncat '{folder / 'log.txt'}'\nexit {code}\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return str(program.parent)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")

    def run(text, code=0):
        monkeypatch.setenv("PATH", fake_ngspice(tmp_path, text, code) + os.pathsep + os.environ["PATH"])
        return trim_weights.main()

    return run


def test_bench_prints_the_figures(bench, capsys):
    assert bench(log_of(ideal_transfers())) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["low_pct"]) == pytest.approx(-0.793651, abs=1e-5)
    assert float(printed["high_pct"]) == pytest.approx(0.755668, abs=1e-5)
    assert float(printed["unit_pct"]) == pytest.approx(UNIT * 100, rel=1e-3)


def test_bench_fails_on_a_simulator_error(bench):
    with pytest.raises(RuntimeError):
        bench(log_of(ideal_transfers()) + "Error: no such vector re_high_0\n")
    with pytest.raises(RuntimeError):
        bench(log_of(ideal_transfers()), code=1)


def test_bench_fails_on_a_truncated_log(bench):
    text = log_of(ideal_transfers())
    with pytest.raises(RuntimeError):
        bench(text[: len(text) // 2])
    with pytest.raises(RuntimeError):
        bench("")


def test_bench_fails_when_the_servos_lose_the_outputs(bench):
    with pytest.raises(RuntimeError, match="servos"):
        bench(log_of(ideal_transfers(), replace=("out_cm_err", "out_cm_err = 0.05")))
