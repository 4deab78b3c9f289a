import numpy as np
import pytest

from ellipse_tally import model
from ellipse_tally.conv import (Timing, crossings, decisions, deck, energy, halves, mean, pin_sum, reading, residue,
                                unquantised)
from ellipse_tally.modulator import Coefficients

TIMING = Timing(count=4)
HIGH = 1.8


def waveforms(timing, d_of_cycle, falls=(15, 22), chop_at=20.0, end=None):
    """A testbench's view of RST, CHOP and D: RST falls 1.5 ns after the CLK rise of each cycle in
    falls and rises again count cycles later; D of cycle n is held from its phase 1 to the next one."""
    end = end or timing.rise(falls[-1] + timing.count + 3)
    time = np.arange(0, end, 5e-9)
    rst = np.full_like(time, HIGH)
    for fall in falls:
        low = (time > timing.rise(fall) + 1.5e-9) & (time < timing.rise(fall + timing.count) + 1.5e-9)
        rst[low] = 0.0
    chop = np.where(time > chop_at * timing.period, HIGH, 0.0)
    cycle = np.floor((time - timing.first_rise - 0.5 * timing.period) / timing.period).astype(int)
    d = np.array([HIGH if d_of_cycle(n) > 0 else 0.0 for n in cycle])
    return np.column_stack([time, d, rst, chop, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)])


def test_decisions_follow_each_fall_of_reset():
    pattern = {15: 1, 16: -1, 17: 1, 18: 1, 22: -1, 23: -1, 24: 1, 25: -1}
    data = waveforms(TIMING, lambda n: pattern.get(n, -1))
    (plain, _, _), (swapped, _, _) = halves(data, TIMING, HIGH / 2)
    # decision 0 is the one taken in the cycle whose rise released RST, read one rise later
    assert list(plain) == [1, -1, 1, 1]
    assert list(swapped) == [-1, -1, 1, -1]


def test_chop_moving_while_reset_is_low_fails():
    data = waveforms(TIMING, lambda n: 1, chop_at=16.7)
    with pytest.raises(RuntimeError, match="CHOP moved"):
        halves(data, TIMING, HIGH / 2)


def test_chop_not_swapped_fails():
    data = waveforms(TIMING, lambda n: 1, chop_at=40)
    with pytest.raises(RuntimeError, match="CHOP is not high"):
        halves(data, TIMING, HIGH / 2)


def test_one_half_only_fails():
    data = waveforms(TIMING, lambda n: 1, falls=(15,), chop_at=40)
    with pytest.raises(RuntimeError, match="RST fell 1 times"):
        halves(data, TIMING, HIGH / 2)


def test_short_half_fails():
    data = waveforms(TIMING, lambda n: 1)
    time, rst = data[:, 0], data[:, 2]
    rst[(time > TIMING.rise(17) + 1.5e-9) & (time < TIMING.rise(19) + 2e-9)] = HIGH
    with pytest.raises(RuntimeError, match="RST rose again"):
        halves(data, TIMING, HIGH / 2)


def test_crossings_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    level = np.array([0.0, 2.0, 2.0, 0.0])
    assert list(crossings(time, level, 1.0, falling=False)) == [0.5]
    assert list(crossings(time, level, 1.0, falling=True)) == [2.5]


def test_start_is_seen_on_the_first_rise_that_the_sequencer_takes():
    # POR_N rises before rise 0, and the two-stage synchronizer holds et_seq in reset through rise 1
    timing = Timing()
    on, off = timing.start_window
    rises = [timing.rise(n) for n in range(40)]
    assert [rise for rise in rises if on < rise < off] == [timing.rise(2)]
    assert timing.rise(-1) < timing.power_on < timing.rise(0)


def test_outputs_are_probed_after_done():
    # START at rise 2, 32 WAKE cycles, two 3-cycle resets and two halves of 64: DONE on rise 168
    timing = Timing()
    assert timing.cycle(timing.probe) == 168 and timing.done == timing.rise(168)
    assert timing.rise(168) < timing.probe < timing.clock_stop < timing.rise(169)
    assert timing.stop == pytest.approx(timing.done + 55e-6)
    assert Timing(count=256).cycle(Timing(count=256).probe) == 2 + 32 + 6 + 512
    assert Timing(wake=0).cycle(Timing(wake=0).probe) == 136


def test_deck_drives_only_power_on_start_and_static_pins():
    text = deck(Timing(), -0.5, "header", "netlist", "/tmp/et_seq.vvp", code=21)
    assert "vinp inp_s 0 0.675000000" in text
    assert "vinn inn_s 0 1.125000000" in text
    assert "vtrim0 trim0 0 {vddd}" in text and "vtrim1 trim1 0 0" in text and "vtrim4 trim4 0 {vddd}" in text
    # RST, CHOP and PD come from et_seq's output bridge, never from a source
    assert "vrst" not in text and "vchop" not in text and "vpd" not in text
    assert "vawake awake 0 0\n" in text and "vosr1 osr_sel1 0 0\n" in text and "vosr0 osr_sel0 0 0\n" in text
    bridge = next(line for line in text.splitlines() if line.startswith("aseq_out "))
    assert bridge.split("] [")[1].split()[:6] == ["rst", "chop", "pd", "busy", "done", "err"]
    assert 'sim_args=["/tmp/et_seq.vvp"]' in text


def test_deck_keeps_trtol_with_xspice_devices():
    # ngspice sets trtol to 1 for a deck with XSPICE devices unless xtrtol is set before the run
    text = deck(Timing(), 0.7, "header", "netlist", "/tmp/et_seq.vvp")
    control = text.split(".control\n")[1]
    assert control.index("set xtrtol=10\n") < control.index("\nrun\n")
    assert ".options trtol=10\n" in text.split(".control\n")[0]


def test_held_over_decision_is_read_one_cycle_before_decision_0():
    timing = Timing()
    assert reading(timing, 15, -1) == pytest.approx(timing.rise(15) + 100e-9)
    assert reading(timing, 15, 0) == pytest.approx(timing.rise(16) + 100e-9)
    assert timing.cycle(timing.rise(15) + 1.5e-9) == 15 and timing.cycle(timing.rise(82) - 0.3e-6) == 82


def test_decisions_are_read_at_the_sampling_instants():
    time = np.linspace(0, 4e-6, 4001)
    level = np.where((time // 1e-6) % 2 == 1, 1.8, 0.0)
    instants = np.array([0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6])
    assert list(decisions(time, level, instants, 0.9)) == [-1, 1, -1, 1]
    assert list(decisions(time, level, instants[::-1], 0.9)) == [1, -1, 1, -1]


def test_level_between_the_rails_fails():
    time = np.linspace(0, 1e-6, 11)
    level = np.full_like(time, 0.85)
    with pytest.raises(RuntimeError):
        decisions(time, level, np.array([0.5e-6]), 0.9)


def test_residue_is_read_at_the_end_of_the_last_integration():
    data = waveforms(TIMING, lambda n: 1)
    time = data[:, 0]
    # v2p steps by 10 mV at every CLK fall (start of phase 2), v2n stays at zero
    data[:, 5] = 0.01 * np.floor((time - TIMING.first_rise + 0.5 * TIMING.period) / TIMING.period)
    (_, first, _), (_, second, _) = halves(data, TIMING, HIGH / 2)
    # the last integration of the half released at the rise of cycle 15 is the phase 2 of cycle 18
    assert residue(data, TIMING, first) == pytest.approx(0.01 * 19)
    assert residue(data, TIMING, second) == pytest.approx(0.01 * 26)
    data[:, 6] = 0.5
    assert residue(data, TIMING, first) == pytest.approx(0.01 * 19 - 0.5)


def test_unquantised_result_matches_the_model_analog():
    k = Coefficients()
    u = 0.63
    result = model.chopped(u, 64, k)
    residues = (result.plain.v2[0, -1], result.swapped.v2[0, -1])
    value = unquantised(result.plain.bits[0], result.swapped.bits[0], residues, 64, k)
    assert value == pytest.approx(u, abs=1e-12)
    assert value == pytest.approx(result.analog[0], abs=1e-12)
    # swapping the residues moves the result by their difference over c1 c2 N (N - 1) / 2
    swapped = unquantised(result.plain.bits[0], result.swapped.bits[0], residues[::-1], 64, k)
    assert swapped - value == pytest.approx((residues[1] - residues[0]) / (k.c1 * k.c2 * 64 * 63 / 2))


def test_deck_runs_one_thread():
    text = deck(Timing(), 0.7, "header", "netlist", "/tmp/et_seq.vvp")
    control = text.split(".control")[1]
    assert "set num_threads=1" in control.split("\nrun\n")[0]


def test_clock_stops_low_after_the_fall_that_follows_done():
    timing = Timing()
    points = timing.clock(1.8)
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert points[-1] == pytest.approx((timing.done + 0.5e-6 + 1e-9, 0))
    rises = [time for (time, level), (_, before) in zip(points[1:], points[:-1]) if level == 1.8 and before == 0]
    assert len(rises) == 169 and rises[2] == pytest.approx(timing.rise(2) + 1e-9)


def test_mean_of_a_step_and_a_window_without_points():
    time = np.linspace(0, 10e-6, 1001)
    values = np.column_stack([np.where(time < 5e-6, 1.0, 3.0), np.full_like(time, -2.0)])
    assert mean(time, values, 0, 10e-6) == pytest.approx([2.0, -2.0], rel=2e-3)
    assert mean(time, values, 6e-6, 9e-6) == pytest.approx([3.0, -2.0])
    with pytest.raises(RuntimeError, match="no waveform"):
        mean(time, values, 20e-6, 30e-6)


def test_pin_sum_counts_only_delivering_pins():
    assert pin_sum(np.array([1e-6, 2e-6, 0.4e-6, -0.4e-6])) == pytest.approx(3.4e-6)
    assert pin_sum(np.array([-0.4e-6, 0.0, 1e-6, 0.5e-6])) == pytest.approx(1.5e-6)


def test_energy_of_a_known_current_profile():
    # 100 uA from VDDA while awake, 2 uA from REFP while asleep; awake from START to DONE
    timing = Timing()
    time = np.linspace(0, timing.stop, 400001)
    awake = (time >= timing.rise(timing.start_cycle)) & (time <= timing.done)
    currents = np.zeros((time.size, 4))
    currents[:, 0] = np.where(awake, 100e-6, 0.0)
    currents[:, 2] = np.where(awake, 0.0, 2e-6)
    levels = np.array([1.8, 1.8, 1.35, 0.45])
    first, last = timing.rise(2 + 32 + 3), timing.rise(2 + 32 + 3 + 64 + 3 + 64)
    spent = energy(time, currents, levels, timing, first, last)
    awake_time = timing.done - timing.rise(timing.start_cycle)
    assert spent.wake_nj == pytest.approx(1.8 * 100e-6 * 35e-6 * 1e9, rel=1e-3)
    assert spent.run_nj == pytest.approx(1.8 * 100e-6 * awake_time * 1e9, rel=1e-3)
    # OSR 256 adds 2 x 192 cycles at the halves' current
    assert spent.osr256_nj == pytest.approx(1.8 * 100e-6 * (awake_time + 384e-6) * 1e9, rel=1e-3)
    assert spent.sleep_ua == pytest.approx(2.0, rel=1e-6)
    duration = awake_time + 384e-6
    assert spent.mean_1hz_ua == pytest.approx(100 * duration + 2 * (1 - duration), rel=1e-3)
