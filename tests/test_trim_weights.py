import os
import stat

import numpy as np
import pytest

from ellipse_tally import model, trim_weights
from ellipse_tally.trim_weights import (MEASURED, charges, code_charges, figures, gain_changes, parse,
                                        weights)

UNIT = 0.0005


def ideal_transfers(unit=UNIT, bit_scale=(1, 1, 1, 1, 1), codes=MEASURED, input_scale=1.0, coupling=0.0):
    """Transfers of an array whose charge at code c is 1 + (16 - c) unit, split over both decisions.

    c1 is 1/2: a decision moves the output by c1 per volt of REFP, as the input does per volt.
    """
    transfers = {}
    for code in codes:
        taken = sum(scale * (1 << bit) for bit, scale in enumerate(bit_scale) if code >> bit & 1)
        charge = 1 + (16 - taken) * unit
        transfers["high", code] = complex(-charge / 2, 1e-4)
        transfers["low", code] = complex(charge / 2, -1e-4)
    transfers["input"] = complex(-0.5, 1e-4) * input_scale + coupling
    transfers["coupling"] = complex(coupling, 0)
    return transfers


def log_of(transfers, skip=None, replace=None, ref_pins=0.9):
    lines = ["out_cm_err = 1.0e-05", "out_diff = -2.0e-06", "sum_cm = 0.5", "ctl = 0.74",
             f"ref_pins = {ref_pins:.15e}"]
    for key, value in transfers.items():
        name = key if isinstance(key, str) else "_".join(map(str, key))
        lines.append(f"re_{name} = {value.real:.15e}")
        lines.append(f"im_{name} = {value.imag:.15e}")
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
    assert len(runs) == 2 * len(MEASURED) + 2
    # decision low, code 31
    last = runs[-3].split("print")[-1]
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


def fake_ngspice(folder, text, code=0, condition=None):
    """An ngspice that prints a fixed log, with the trim condition's runs after it when given, and
    exits with code."""
    if condition is not None:
        text += f"{trim_weights.CONDITION_MARK}\n" + condition
    (folder / "log.txt").write_text(text)
    program = folder / "bin" / "ngspice"
    program.parent.mkdir(exist_ok=True)
    program.write_text(f"""#!/bin/sh
cat '{folder / 'log.txt'}'
exit {code}
""")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return str(program.parent)


TT_HEADER = """* tt sample 3
.include /kit/corners/tt.spice
.option seed=3 reltol=1e-4
.temp 27
.param vdd=1.8
.param vddd=1.8
"""
SS_HEADER = TT_HEADER.replace("tt", "ss").replace(".temp 27", ".temp 70").replace("=1.8", "=1.62")


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")

    def run(text, code=0, condition=None, header=TT_HEADER):
        (tmp_path / "header.spice").write_text(header)
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
        monkeypatch.setenv("PATH", fake_ngspice(tmp_path, text, code, condition) + os.pathsep + os.environ["PATH"])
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


def test_ideal_array_has_unity_static_gain():
    transfers, point = parse(log_of(ideal_transfers()))
    assert trim_weights.static_gain(transfers, point) == pytest.approx(1, abs=1e-12)
    # a 90 uV drop of REFP - REFN at the pins raises the gain by 0.01%
    transfers, point = parse(log_of(ideal_transfers(), ref_pins=0.9 - 90e-6))
    assert trim_weights.static_gain(transfers, point) == pytest.approx(1 / (1 - 1e-4), rel=1e-12)
    # the input at twice the DAC's charge per volt
    transfers, point = parse(log_of(ideal_transfers(input_scale=2)))
    assert trim_weights.static_gain(transfers, point) == pytest.approx(2, abs=1e-9)


def test_static_gain_is_at_code_16():
    # bits 0 to 3 twice their weight move codes 1 to 15 but not code 16
    transfers, point = parse(log_of(ideal_transfers(bit_scale=(2, 2, 2, 2, 1))))
    assert trim_weights.static_gain(transfers, point) == pytest.approx(1, abs=1e-12)
    transfers, point = parse(log_of(ideal_transfers(unit=0.001, bit_scale=(1, 1, 1, 1, 0.5))))
    assert trim_weights.static_gain(transfers, point) == pytest.approx(1 / (1 + 8 * 0.001), rel=1e-9)


def test_input_against_the_dac_fails():
    transfers, point = parse(log_of(ideal_transfers(input_scale=-1)))
    with pytest.raises(RuntimeError, match="against the DAC"):
        trim_weights.static_gain(transfers, point)


def test_model_weights_against_code_16():
    transfers, _ = parse(log_of(ideal_transfers()))
    charge = charges(transfers)
    _, bit_weights = weights(charge)
    found = trim_weights.model_weights(charge, bit_weights)
    assert found == pytest.approx([UNIT * (1 << bit) for bit in range(5)], rel=1e-6)


def test_missing_or_garbled_gain_lines_fail():
    for name in ("re_input", "im_input", "re_coupling", "im_coupling", "ref_pins"):
        with pytest.raises(RuntimeError, match=name):
            parse(log_of(ideal_transfers(), skip=name))
    for garbled in ("ref_pins = nan", "ref_pins = 0.9.1", "re_input = -"):
        with pytest.raises(RuntimeError, match=garbled.split()[0]):
            parse(log_of(ideal_transfers(), replace=(garbled.split()[0], garbled)))


def test_input_coupling_is_taken_out():
    # the input nets' coupling adds 0.01% of a decision's charge to the input's transfer alone
    transfers, point = parse(log_of(ideal_transfers(coupling=-0.5e-4)))
    assert trim_weights.static_gain(transfers, point) == pytest.approx(1, abs=1e-9)
    assert trim_weights.input_coupling(transfers) == pytest.approx(1e-4, rel=1e-6)
    transfers["coupling"] = 0
    assert trim_weights.static_gain(transfers, point) == pytest.approx(1.0001, abs=1e-9)


def test_trim_condition_needs_codes_0_and_16():
    codes = trim_weights.TRIM_CODES
    text = log_of(ideal_transfers(codes=codes))
    transfers, _ = parse(text, codes)
    assert set(transfers) == {("high", 0), ("low", 0), ("high", 16), ("low", 16), "input", "coupling"}
    with pytest.raises(RuntimeError, match="re_high_1"):
        parse(text)
    with pytest.raises(RuntimeError, match="re_high_0"):
        parse(log_of(ideal_transfers(codes=codes), skip="re_high_0"), codes)


def test_end_weights_give_codes_0_and_16():
    transfers, _ = parse(log_of(ideal_transfers(bit_scale=(2, 1, 1, 0.5, 1))))
    charge = charges(transfers)
    found = trim_weights.end_weights(charge)
    assert model.dac_charge(0, found) == pytest.approx(abs(charge[0] / charge[16]), rel=1e-12)
    assert model.dac_charge(16, found) == 1


def test_deck_drives_the_input_differentially():
    text = trim_weights.deck("header.spice", "cells.spice")
    run = text.split("ac lin")[-3].split("print")[-1]
    for line in ("alter @vrefp[acmag] = 0", "alter @vinp[acmag] = 0.5", "alter @vinn[acmag] = 0.5",
                 "alter @vp1d[dc] = $&vdddc", "alter @vp1db[dc] = 0", "alter @vp2dp[dc] = 0",
                 "alter @vp2dpb[dc] = $&vdddc", "alter @vp2dn[dc] = 0", "alter @vp2dnb[dc] = $&vdddc",
                 "alter @vtrim4[dc] = $&vdddc", "alter @vtrim3[dc] = 0"):
        assert line + "\n" in run
    # the coupling run keeps the drive and puts the bottom plates on the references
    coupling = text.split("ac lin")[-2].split("print")[-1]
    for line in ("alter @vp1d[dc] = 0", "alter @vp1db[dc] = $&vdddc", "alter @vp2dp[dc] = $&vdddc",
                 "alter @vp2dpb[dc] = 0", "alter @vp2dn[dc] = 0", "alter @vp2dnb[dc] = $&vdddc"):
        assert line + "\n" in coupling
    assert "acmag" not in coupling and "let re_coupling" in text.split("ac lin")[-1]
    assert "let ref_pins = v(refp) - v(refn)" in text
    condition = trim_weights.condition_runs()
    assert condition.count("ac lin") == 6 and "re_high_0" in condition and "re_high_1 " not in condition


def test_trim_condition_resets_every_level_of_the_deck():
    text = trim_weights.deck("header.spice", "cells.spice", condition=True)
    corner, condition = text.split(f"echo {trim_weights.CONDITION_MARK}")
    assert corner.count("ac lin") == 2 * len(MEASURED) + 2 and condition.count("ac lin") == 6
    before_point = condition.split("\nop\n")[0] + "\n"
    for line in ("option temp=27", "alter vdda dc = 1.8", "alter vpdb dc = 1.8", "let vdddc = 1.8",
                 "alter @vp1b[dc] = $&vdddc", "alter @vp1db[dc] = $&vdddc", "alter @vp2[dc] = $&vdddc",
                 "alter @vrstb[dc] = $&vdddc", "alter @vp1[dc] = 0", "alter @vp1d[dc] = 0", "alter @vrst[dc] = 0",
                 "alter @vp2dp[dc] = $&vdddc", "alter @vp2dnb[dc] = $&vdddc", "alter @vtrim4[dc] = $&vdddc",
                 "alter @vrefp[acmag] = 1", "alter @vinp[acmag] = 0", "alter @vinn[acmag] = 0"):
        assert line + "\n" in before_point
    # every source of the supply in the deck is one the condition sets
    sources = [line.split()[0] for line in corner.splitlines() if "{vdd" in line and line.startswith("v")]
    assert sorted(sources) == sorted(["vdda", "vpdb"] + [f"v{name}" for name in trim_weights.SWITCHES])


def test_header_rewritten_to_the_trim_condition():
    rewritten = trim_weights.trim_condition(SS_HEADER)
    assert rewritten == SS_HEADER.replace(".temp 70", ".temp 27").replace("=1.62", "=1.8")
    assert "corners/ss.spice" in rewritten and "seed=3" in rewritten
    assert trim_weights.trim_condition(TT_HEADER) == TT_HEADER
    with pytest.raises(RuntimeError, match="temperature"):
        trim_weights.trim_condition(SS_HEADER.replace(".temp 70\n", ""))
    with pytest.raises(RuntimeError, match="vddd"):
        trim_weights.trim_condition(SS_HEADER + ".param vddd=1.62\n")


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_bench_trims_at_the_trim_condition(bench, capsys, tmp_path):
    codes = trim_weights.TRIM_CODES
    # +0.02% at 1.8 V and 27 C keeps code 16, where +0.10% at the corner alone would give code 14
    corner = log_of(ideal_transfers(), ref_pins=0.9 / 1.001)
    condition = log_of(ideal_transfers(codes=codes), ref_pins=0.9 / 1.0002)
    assert bench(corner, condition=condition, header=SS_HEADER) == 0
    values = printed(capsys)
    assert "option temp=27" in (tmp_path / "run" / "trim.sp").read_text()
    assert int(values["trim_code"]) == 16
    assert float(values["trim_step_pct"]) == pytest.approx(UNIT * 100, rel=0.01)
    assert float(values["gain_static_pct"]) == pytest.approx(0.1, abs=1e-6)
    assert float(values["ref_drop_pct"]) == pytest.approx(0.1, abs=1e-6)
    assert float(values["array_pct"]) == pytest.approx(0, abs=1e-6)
    assert float(values["trim_gain_static_pct"]) == pytest.approx(0.02, abs=1e-6)
    assert float(values["pre_err_pct_fs"]) == pytest.approx(0.1, abs=1e-4)
    assert float(values["post_err_pct_fs"]) == pytest.approx(0.1, abs=1e-4)


def test_bench_runs_once_at_the_trim_condition(bench, capsys, tmp_path):
    assert bench(log_of(ideal_transfers(), ref_pins=0.9 / 0.9998)) == 0
    values = printed(capsys)
    assert trim_weights.CONDITION_MARK not in (tmp_path / "run" / "trim.sp").read_text()
    assert int(values["trim_code"]) == 16
    assert float(values["pre_err_pct_fs"]) == pytest.approx(0.02, abs=1e-4)
    assert float(values["post_err_pct_fs"]) == pytest.approx(0.02, abs=1e-4)


def test_bench_trims_across_the_span(bench, capsys):
    assert bench(log_of(ideal_transfers())) == 0
    values = printed(capsys)
    # a reference 0.75% high lowers the gain to 1 / 1.0075, 14.9 steps, so code 31; 0.4% gives 8.0 steps
    expected = {"m075": 1, "m040": 8, "p040": 24, "p075": 31}
    errors = []
    for name, code in expected.items():
        assert int(values[f"span_{name}_code"]) == code
        error = 1 + float(name.replace("m", "-").replace("p", "")) / 1e4
        assert float(values[f"span_{name}_pre_pct_fs"]) == pytest.approx(abs(1 / error - 1) * 100, abs=1e-4)
        after = abs(1 / (error * (1 + (16 - code) * UNIT)) - 1) * 100
        assert float(values[f"span_{name}_err_pct_fs"]) == pytest.approx(after, abs=1e-4)
        errors.append(after)
    assert float(values["span_err_pct_fs"]) == pytest.approx(max(errors), abs=1e-4)


def test_bench_fails_when_a_reference_error_leaves_the_span(bench, capsys):
    # a die 0.1% high behind a reference 0.75% low needs 17 steps
    with pytest.raises(RuntimeError, match="reference error of -0.75% needs trim code -1"):
        bench(log_of(ideal_transfers(), ref_pins=0.9 / 1.001))
    values = printed(capsys)
    assert int(values["trim_code"]) == 14 and "span_err_pct_fs" not in values


def test_bench_fails_outside_the_trim_span(bench, capsys):
    with pytest.raises(RuntimeError, match="needs trim code -8"):
        bench(log_of(ideal_transfers(), ref_pins=0.9 / 1.012))
    values = printed(capsys)
    assert "pre_err_pct_fs" in values and "post_err_pct_fs" not in values


def test_bench_fails_when_the_trim_condition_fails(bench):
    codes = trim_weights.TRIM_CODES
    # a run that stopped before the trim condition, or printed its start twice
    with pytest.raises(RuntimeError, match="starts of the trim condition"):
        bench(log_of(ideal_transfers()), header=SS_HEADER)
    with pytest.raises(RuntimeError, match="starts of the trim condition"):
        bench(log_of(ideal_transfers()), header=SS_HEADER,
              condition=log_of(ideal_transfers(codes=codes)) + f"{trim_weights.CONDITION_MARK}\n")
    with pytest.raises(RuntimeError, match="re_input"):
        bench(log_of(ideal_transfers()), condition=log_of(ideal_transfers(codes=codes), skip="re_input"),
              header=SS_HEADER)
    with pytest.raises(RuntimeError, match="servos"):
        bench(log_of(ideal_transfers()), header=SS_HEADER,
              condition=log_of(ideal_transfers(codes=codes), replace=("out_diff", "out_diff = 0.01")))
