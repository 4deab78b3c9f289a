import numpy as np
import pytest

from ellipse_tally import caps, model, trim

K, STEP = caps.schematic_design(trim.ROOT / "build" / "netlist")
BUDGET = 3e-5


def part(gain=0.0, **more):
    errors = model.Errors(gain=gain, trim_weights=model.nominal_weights(STEP), **more)
    return errors, trim.model_part(K, errors)


def test_ideal_model_has_no_gain_error():
    result = trim.trim(trim.model_part(K, model.Errors()), K, STEP)
    assert abs(result.gain - 1) < BUDGET
    assert result.code == 16


@pytest.mark.parametrize("gain, offset", [(0.0031, 0.0), (-0.0047, 0.4e-3), (0.0072, -1.3e-3)])
def test_fit_meets_its_budget(gain, offset):
    errors, convert = part(gain, opamp_offset=offset)
    result = trim.trim(convert, K, STEP)
    assert result.gain == pytest.approx(model.gain(trim.OSR, K, errors), abs=BUDGET)


def test_known_part_gets_its_code():
    # 6.8 steps high: code 9, a fifth of a step from the next
    errors, convert = part(6.8 * STEP)
    result = trim.trim(convert, K, STEP)
    assert result.code == 9
    assert result.gain_error_pct == pytest.approx(6.8 * STEP * 100, abs=BUDGET * 100)
    assert abs(model.gain(trim.OSR, K, errors, code=9) - 1) < STEP / 2


def test_end_codes():
    assert trim.trim(part(16 * STEP)[1], K, STEP).code == 0
    assert trim.trim(part(-15 * STEP)[1], K, STEP).code == 31
    assert trim.trim(part(16.3 * STEP)[1], K, STEP).code == 0


def test_gain_outside_the_span_is_reported():
    high = trim.trim(part(17.2 * STEP)[1], K, STEP)
    assert not high.in_span and high.code is None and high.needed == -1
    low = trim.trim(part(-16.3 * STEP)[1], K, STEP)
    assert not low.in_span and low.code is None and low.needed == 32


def test_measurement_at_another_code():
    errors, convert = part(4.2 * STEP)
    at_16 = trim.trim(convert, K, STEP)
    at_25 = trim.trim(convert, K, STEP, code=25)
    assert at_25.gain == pytest.approx(at_16.gain, abs=BUDGET)
    assert at_25.code == at_16.code == 12


def test_nearest_code_either_side():
    assert trim.choose(1 + 6.7 * STEP, STEP).code == 9
    assert trim.choose(1 + 6.3 * STEP, STEP).code == 10
    assert trim.choose(1 - 6.3 * STEP, STEP).code == 22
    assert trim.choose(1 - 6.7 * STEP, STEP).code == 23


def test_swapped_or_doubled_words_do_not_trim():
    _, convert = part()
    with pytest.raises(trim.TrimError):
        trim.trim(lambda inputs, code: -convert(inputs, code), K, STEP)
    doubled = trim.trim(lambda inputs, code: 2 * convert(inputs, code), K, STEP)
    assert doubled.gain == pytest.approx(2, rel=1e-3) and not doubled.in_span


def test_bad_words_fail():
    inputs = trim.trim_inputs()
    good = trim.model_part(K, model.Errors())(inputs, 16)
    for words in (good[:-1], good + 0.5, np.where(np.arange(good.size) == 3, 1 << 17, good),
                  np.where(np.arange(good.size) == 3, np.nan, good)):
        with pytest.raises(trim.TrimError):
            trim.trim(lambda inputs, code, words=words: words, K, STEP)


def test_file_gives_the_same_trim(tmp_path, capsys):
    _, convert = part(-3.3 * STEP)
    inputs = trim.trim_inputs()
    path = tmp_path / "die.txt"
    trim.write_conversions(path, 16, inputs, convert(inputs, 16))
    codes, read_inputs, sums = trim.read_conversions(path)
    assert np.all(codes == 16) and np.allclose(read_inputs, inputs, atol=1e-9)
    assert trim.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["code"]) == trim.trim(convert, K, STEP).code == 19
    assert float(printed["gain_err_pct"]) == pytest.approx(-3.3 * STEP * 100, abs=BUDGET * 100)


def test_file_out_of_span_exits_non_zero(tmp_path, capsys):
    _, convert = part(18 * STEP)
    inputs = trim.trim_inputs()
    path = tmp_path / "die.txt"
    trim.write_conversions(path, 16, inputs, convert(inputs, 16))
    assert trim.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "needed_code = -2" in captured.out and "outside 0 to 31" in captured.err
    assert "\ncode =" not in captured.out


def test_missing_file_fails(tmp_path, capsys):
    assert trim.main([str(tmp_path / "none.txt")]) != 0
    assert "no conversion file" in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [
    ("16 0.63", "expected a code"),
    ("16 0.63 12x", "is not a code"),
    ("sixteen 0.63 41000", "is not a code"),
    ("40 0.63 41000", "outside 0 to 31"),
    ("16 nan 41000", "not finite"),
    ("16 0.63 131072", "18-bit"),
    ("16 0.63 -131073", "18-bit"),
])
def test_garbled_line_fails(tmp_path, line, message):
    path = tmp_path / "die.txt"
    path.write_text(f"# die 7\n16 -0.63 -41000\n{line}\n")
    with pytest.raises(trim.TrimError, match=message):
        trim.read_conversions(path)
    assert trim.main([str(path)]) == 2


def test_missing_input_fails(tmp_path):
    path = tmp_path / "die.txt"
    path.write_text("# positive side only\n16 0.630 41000\n16 0.631 41064\n")
    codes, inputs, sums = trim.read_conversions(path)
    with pytest.raises(trim.TrimError, match="negative input"):
        trim.fit(codes, inputs, sums, K, STEP)
    path.write_text("# comments only\n\n")
    with pytest.raises(trim.TrimError, match="no conversions"):
        trim.read_conversions(path)


def test_mixed_codes_fail():
    with pytest.raises(trim.TrimError, match="mix"):
        trim.fit([16, 15], [0.63, -0.63], [41000, -41000], K, STEP)
