import numpy as np
import pytest

from ellipse_tally import caps, model, trim

K, STEP = caps.schematic_design(trim.ROOT / "build" / "netlist")
BUDGET = 3e-5


def part(target, scale=1.0, **more):
    """A die whose own step is scale times the schematic's and whose best code, unrounded, is target."""
    step = STEP * scale
    errors = model.Errors(gain=(16 - target) * step, trim_weights=model.nominal_weights(step), **more)
    return errors, trim.model_part(K, errors)


def best_code(errors, near):
    """The code with the least gain error among those within two of near; the gain falls with the code."""
    codes = range(max(0, round(near) - 2), min(trim.CODES, round(near) + 3))
    return min(codes, key=lambda code: abs(model.gain(trim.OSR, K, errors, code) - 1))


def test_ideal_die_keeps_code_16():
    errors, convert = part(16)
    result = trim.trim(convert, K)
    assert abs(result.gain - 1) < BUDGET
    assert result.step == pytest.approx(STEP, rel=0.01)
    assert result.code == 16


@pytest.mark.parametrize("target, offset", [(9.8, 0.0), (22.3, 0.4e-3), (3.4, -1.3e-3)])
def test_fits_meet_their_budget(target, offset):
    errors, convert = part(target, 1.02, opamp_offset=offset)
    result = trim.trim(convert, K)
    assert result.gain == pytest.approx(model.gain(trim.OSR, K, errors), abs=BUDGET)
    assert result.step == pytest.approx(STEP * 1.02, rel=0.01)


# the die's step 7% below and 2% above the schematic's, gains across the span and at both ends
@pytest.mark.parametrize("scale", [0.93, 1.02])
@pytest.mark.parametrize("target", [0.3, 1.8, 4.25, 9.7, 16.2, 23.75, 29.3, 30.8])
def test_die_gets_its_best_code(scale, target):
    errors, convert = part(target, scale)
    result = trim.trim(convert, K)
    assert result.in_span
    assert result.code == best_code(errors, target)


def test_schematic_step_would_miss():
    # 13.7 of the die's steps high with a step 7% low: the schematic step picks code 3, the die's step 2
    errors, convert = part(2.3, 0.93)
    result = trim.trim(convert, K)
    assert result.code == best_code(errors, 2.3) == 2
    assert trim.choose(result.gain, STEP).code == 3
    assert abs(model.gain(trim.OSR, K, errors, 3) - 1) > abs(model.gain(trim.OSR, K, errors, 2) - 1) + 2e-4


def test_end_codes():
    assert trim.trim(part(0.0)[1], K).code == 0
    assert trim.trim(part(31.0)[1], K).code == 31
    assert trim.trim(part(-0.3, 0.93)[1], K).code == 0


def test_gain_outside_the_span_is_reported():
    high = trim.trim(part(-1.2)[1], K)
    assert not high.in_span and high.code is None and high.needed == -1
    low = trim.trim(part(32.3, 1.02)[1], K)
    assert not low.in_span and low.code is None and low.needed == 32


def test_fits_at_other_codes():
    errors, convert = part(12.4, 0.95)
    usual = trim.trim(convert, K)
    other = trim.trim(convert, K, codes=(25, 4))
    assert other.gain == pytest.approx(usual.gain, abs=BUDGET)
    assert other.code == usual.code == 12


def test_nearest_code_either_side():
    assert trim.choose(1 + 6.7 * STEP, STEP).code == 9
    assert trim.choose(1 + 6.3 * STEP, STEP).code == 10
    assert trim.choose(1 - 6.3 * STEP, STEP).code == 22
    assert trim.choose(1 - 6.7 * STEP, STEP).code == 23


def test_die_step_from_two_gains():
    gain, step = trim.die_step({16: 1.004, 0: 1.004 / (1 + 16 * 0.0005)})
    assert gain == pytest.approx(1.004) and step == pytest.approx(0.0005)
    gain, step = trim.die_step({0: 0.99 / (1 + 16 * 0.0004), 31: 0.99 / (1 - 15 * 0.0004)})
    assert gain == pytest.approx(0.99) and step == pytest.approx(0.0004)


def test_no_step_is_refused():
    with pytest.raises(trim.TrimError, match="give no step"):
        trim.die_step({16: 1.001})
    with pytest.raises(trim.TrimError, match="does not trim"):
        trim.die_step({16: 1.0, 0: 1.0})
    # the codes swapped: code 0 reading the higher gain
    with pytest.raises(trim.TrimError, match="does not trim"):
        trim.die_step({16: 1.0, 0: 1.008})


def test_swapped_or_doubled_words_do_not_trim():
    _, convert = part(16)
    with pytest.raises(trim.TrimError):
        trim.trim(lambda inputs, code: -convert(inputs, code), K)
    doubled = trim.trim(lambda inputs, code: 2 * convert(inputs, code), K)
    assert doubled.gain == pytest.approx(2, rel=1e-3) and not doubled.in_span


def test_gain_constant_of_each_osr():
    # the output-coding table of the datasheet; a slope taken with OSR 256's full scale at OSR 512
    # would read four times too large
    assert trim.ideal_gain(K) == pytest.approx(trim.ideal_gain(K, 256), rel=1e-15)
    assert trim.ideal_gain(K, 64) == pytest.approx(1.000546, abs=1e-6)
    assert trim.ideal_gain(K, 256) == pytest.approx(1.0000402, abs=1e-7)
    assert trim.ideal_gain(K, 512) == pytest.approx(1.0000098, abs=1e-7)


def test_words_of_osr_512_are_read(tmp_path):
    path = tmp_path / "die.txt"
    path.write_text("16 0.899 261632\n16 -0.899 -261632\n")
    assert list(trim.read_conversions(path)[2]) == [261632, -261632]
    assert list(trim.check_words([261632, -261632, (1 << 18) - 1, -(1 << 18)], 4)) == [261632, -261632, 262143, -262144]


def test_bad_words_fail():
    _, convert = part(16)
    inputs = trim.trim_inputs()
    good = convert(inputs, 16)
    for words in (good[:-1], good + 0.5, np.where(np.arange(good.size) == 3, 1 << 18, good),
                  np.where(np.arange(good.size) == 3, -(1 << 18) - 1, good),
                  np.where(np.arange(good.size) == 3, np.nan, good)):
        with pytest.raises(trim.TrimError):
            trim.trim(lambda inputs, code, words=words: words if code == 16 else convert(inputs, code), K)


def write_die(path, convert, codes=(16, 0)):
    inputs = trim.trim_inputs()
    trim.write_conversions(path, np.repeat(codes, inputs.size), np.tile(inputs, len(codes)),
                           np.concatenate([convert(inputs, code) for code in codes]))


def test_file_gives_the_same_trim(tmp_path, capsys):
    _, convert = part(19.3, 0.93)
    path = tmp_path / "die.txt"
    write_die(path, convert)
    codes, inputs, sums = trim.read_conversions(path)
    assert sorted(set(codes.tolist())) == [0, 16] and inputs.size == 2 * trim.CONVERSIONS * 2
    assert trim.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["code"]) == trim.trim(convert, K).code == 19
    assert float(printed["gain_err_pct"]) == pytest.approx(-3.3 * STEP * 0.93 * 100, abs=BUDGET * 100)
    assert float(printed["step_pct"]) == pytest.approx(STEP * 0.93 * 100, rel=0.01)


def test_file_at_one_code_is_refused(tmp_path, capsys):
    path = tmp_path / "die.txt"
    write_die(path, part(12.0)[1], codes=(16,))
    assert trim.main([str(path)]) == 2
    assert "give no step" in capsys.readouterr().err


def test_file_out_of_span_exits_non_zero(tmp_path, capsys):
    path = tmp_path / "die.txt"
    write_die(path, part(-2.0)[1])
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
    ("16 0.63 262144", "19-bit"),
    ("16 0.63 -262145", "19-bit"),
])
def test_garbled_line_fails(tmp_path, line, message):
    path = tmp_path / "die.txt"
    path.write_text(f"# die 7\n16 -0.63 -41000\n{line}\n")
    with pytest.raises(trim.TrimError, match=message):
        trim.read_conversions(path)
    assert trim.main([str(path)]) == 2


def test_words_fill_nineteen_bits():
    # 512 x 511 at OSR 512 and the two ends of a 19-bit word pass, beyond 18 bits in both signs
    words = np.array([261632, -261632, 262143, -262144, 131072, -131073])
    assert trim.check_words(words, words.size).tolist() == words.tolist()
    assert trim.check_words(words[::-1], words.size).tolist() == words[::-1].tolist()
    for word in (262144, -262145):
        with pytest.raises(trim.TrimError, match="19-bit"):
            trim.check_words(np.append(words, word), words.size + 1)


def test_file_reads_nineteen_bit_words(tmp_path):
    path = tmp_path / "die.txt"
    path.write_text("# OSR 512 ends\n16 -0.63 -261632\n16 0.63 262143\n0 0.63 131072\n0 -0.63 -262144\n")
    codes, inputs, sums = trim.read_conversions(path)
    assert sums.tolist() == [-261632, 262143, 131072, -262144]
    assert codes.tolist() == [16, 16, 0, 0]


def test_missing_input_fails(tmp_path):
    path = tmp_path / "die.txt"
    path.write_text("# positive side only at code 0\n16 0.630 41000\n16 -0.630 -41000\n0 0.630 41300\n0 0.631 41364\n")
    codes, inputs, sums = trim.read_conversions(path)
    with pytest.raises(trim.TrimError, match="negative input"):
        trim.fit(codes, inputs, sums, K)
    path.write_text("# comments only\n\n")
    with pytest.raises(trim.TrimError, match="no conversions"):
        trim.read_conversions(path)
