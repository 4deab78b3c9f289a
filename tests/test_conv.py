import numpy as np
import pytest

from ellipse_tally.conv import Timing, decisions, deck


def test_reset_ends_on_the_rise_that_starts_decision_zero():
    timing = Timing()
    rise = timing.rise(timing.start)
    assert 0 < timing.reset_end - rise < 5e-9
    # decision n is read one CLK rise later, inside phase 1 of cycle n + 1
    samples = timing.samples()
    assert samples[0] == pytest.approx(timing.rise(timing.start + 1) + 100e-9)
    assert np.allclose(np.diff(samples), timing.period)
    assert len(samples) == timing.count


def test_chop_changes_only_while_reset_is_high():
    timing = Timing()
    assert 0 < timing.chop_flip < timing.reset_end
    plain, swapped = (deck(timing, 0.7, "header", "netlist", side) for side in (False, True))
    assert "vchop chop 0 pwl(" in plain
    assert plain.split("vchop chop 0 ")[1].split("\n")[0].count("{vddd}") == 0
    assert swapped.split("vchop chop 0 ")[1].split("\n")[0].count("{vddd}") == 1


def test_input_levels_follow_the_full_scale():
    text = deck(Timing(), -0.5, "header", "netlist", False)
    assert "vinp inp_s 0 0.675000000" in text
    assert "vinn inn_s 0 1.125000000" in text


def test_trim_code_sets_its_bits():
    text = deck(Timing(), 0.0, "header", "netlist", False, code=21)
    assert "vtrim0 trim0 0 {vddd}" in text
    assert "vtrim1 trim1 0 0" in text
    assert "vtrim2 trim2 0 {vddd}" in text
    assert "vtrim4 trim4 0 {vddd}" in text


def test_decisions_are_read_at_the_sampling_instants():
    time = np.linspace(0, 4e-6, 4001)
    # D high during the second and fourth microsecond
    level = np.where((time // 1e-6) % 2 == 1, 1.8, 0.0)
    instants = np.array([0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6])
    assert list(decisions(time, level, instants, 0.9)) == [-1, 1, -1, 1]
    assert list(decisions(time, level, instants[::-1], 0.9)) == [1, -1, 1, -1]


def test_level_between_the_rails_fails():
    time = np.linspace(0, 1e-6, 11)
    level = np.full_like(time, 0.85)
    with pytest.raises(RuntimeError):
        decisions(time, level, np.array([0.5e-6]), 0.9)
