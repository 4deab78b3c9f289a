import re

import numpy as np
import pytest

from ellipse_tally import blocks
from ellipse_tally.blocks import BEFORE, INT1_SWEEP, SEARCH_RANGE, SEARCH_STEPS


def table_text(names, rows):
    lines = [" v-sweep " + " ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def half_sweeps(error, sweep=INT1_SWEEP, gain=1e9, cm=0.9):
    """The two wrdata tables of a sweep down and up from zero, for an op-amp that needs error(v)
    and whose unity-gain servo leaves the output v/gain short of its target."""
    start, stop, step = sweep
    tables = []
    for end, sign in ((start, -1), (stop, 1)):
        target = np.arange(0, abs(end) + step / 2, step) * sign
        vout = target * (1 - 1 / gain)
        rows = np.column_stack([target, vout, error(vout), np.full(len(target), cm)])
        tables.append(blocks.read_table(table_text(blocks.SWING_COLUMNS, rows), blocks.SWING_COLUMNS))
    return tables


def swing(error, **options):
    return blocks.swing_figures(blocks.join_halves(*half_sweeps(error, **options)), INT1_SWEEP, 0.66)


def test_linear_error_gives_the_gain_and_the_worst_error():
    figures = swing(lambda v: v / 5e4 + 20e-6)
    assert figures["gain_vv"] == pytest.approx(5e4, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(5e4), abs=0.01)
    assert figures["e_zero_uv"] == pytest.approx(20, rel=1e-6)
    assert figures["e_worst_uv"] == pytest.approx(0.65 / 5e4 * 1e6, rel=1e-6)
    assert len(figures["v"]) == len(figures["e"]) == 33
    assert figures["v"][0] == pytest.approx(-0.8) and figures["v"][-1] == pytest.approx(0.8)


def test_servo_shortfall_is_read_back_onto_the_grid():
    # a low-gain op-amp misses every target by v/A; e must still be e(v) at the grid points
    figures = swing(lambda v: v / 300, gain=300)
    assert np.allclose(figures["e"], figures["v"] / 300, rtol=1e-9, atol=1e-15)


def test_even_and_odd_bends_leave_the_gain_at_zero():
    figures = swing(lambda v: v / 8e4 + 3e-6 * v**2 + 4e-6 * v**3)
    assert figures["gain_vv"] == pytest.approx(8e4, rel=1e-2)


@pytest.mark.parametrize("side", [-1, 1])
def test_worst_error_is_found_on_either_side(side):
    # the bend is larger on one side; the other side must not be reported
    figures = swing(lambda v: v / 1e5 + side * 30e-6 * np.maximum(side * v, 0) ** 3)
    assert figures["e_worst_at_v"] == pytest.approx(0.65 * side)
    assert figures["e_worst_uv"] == pytest.approx((0.65 / 1e5 + 30e-6 * 0.65**3) * 1e6, rel=1e-6)


def test_output_falling_with_input_fails():
    with pytest.raises(RuntimeError, match="sign"):
        swing(lambda v: -v / 5e4)


def test_servo_far_from_target_fails():
    with pytest.raises(RuntimeError, match="servo"):
        swing(lambda v: v / 5e4, gain=2)


def test_short_sweep_fails():
    lower, upper = half_sweeps(lambda v: v / 5e4)
    upper = {name: column[:-1] for name, column in upper.items()}
    with pytest.raises(RuntimeError, match="points"):
        blocks.swing_figures(blocks.join_halves(lower, upper), INT1_SWEEP, 0.66)


def test_half_sweeps_must_meet_at_zero():
    lower, _ = half_sweeps(lambda v: v / 5e4)
    _, upper = half_sweeps(lambda v: v / 5e4 + 1e-6)
    with pytest.raises(RuntimeError, match="disagree"):
        blocks.join_halves(lower, upper)


def test_garbled_or_renamed_tables_fail():
    text = table_text(blocks.SWING_COLUMNS, [[0, 0, 0, 0.9], [0.05, 0.05, 1e-6, 0.9]])
    with pytest.raises(RuntimeError, match="garbled"):
        blocks.read_table(text.replace("1.000000000000e-06", "1.0000nan-06"), blocks.SWING_COLUMNS)
    with pytest.raises(RuntimeError, match="garbled"):
        blocks.read_table(text.rsplit(" ", 1)[0] + "\n", blocks.SWING_COLUMNS)
    with pytest.raises(RuntimeError, match="header"):
        blocks.read_table(text.replace("err", "error"), blocks.SWING_COLUMNS)
    with pytest.raises(RuntimeError, match="header"):
        blocks.read_table("", blocks.SWING_COLUMNS)


def test_missing_sweep_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.ngspice, "run", lambda decks, pattern: {path: "" for path in decks})
    with pytest.raises(RuntimeError, match="not written"):
        blocks.int1_swing(tmp_path, "header.spice", "cells.spice")


def test_decks_probe_only_nets_that_survive_extraction():
    decks = [blocks.swing_deck("h", "n", opamp, INT1_SWEEP) for opamp in ("int1", "int2")]
    decks += [blocks.noise_deck("h", "n", opamp) for opamp in ("int1", "int2")]
    decks += [blocks.offset_deck("h", "n", "int2")]
    probed = set(re.findall(r"\bxota\.(\w+)", "".join(decks)))
    assert probed == {"ctl", "vbref"}
    assert all("klu" not in deck for deck in decks)


def test_int2_offset_is_read_from_the_second_operating_point(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.ngspice, "run", lambda decks, pattern: {
        path: "e_zero = -3.25e-04\nv_zero = 4.0e-08\n" for path in decks})
    assert blocks.int2_offset(tmp_path, "h", "n")["e_zero_uv"] == pytest.approx(-325)
    monkeypatch.setattr(blocks.ngspice, "run", lambda decks, pattern: {
        path: "e_zero = -3.25e-04\nv_zero = 2.0e-02\n" for path in decks})
    with pytest.raises(RuntimeError, match="not near zero"):
        blocks.int2_offset(tmp_path, "h", "n")
    monkeypatch.setattr(blocks.ngspice, "run", lambda decks, pattern: {path: "e_zero = nan\n" for path in decks})
    with pytest.raises(RuntimeError):
        blocks.int2_offset(tmp_path, "h", "n")


def test_mim_constants_come_back_from_two_squares():
    per_area, growth = 1.78e-15, 0.055
    squares = [per_area * (side + growth) ** 2 for side in blocks.MIM_SIDES]
    assert blocks.mim_fit(squares) == pytest.approx((per_area, growth), rel=1e-9)
    with pytest.raises(RuntimeError):
        blocks.mim_fit(squares[::-1])
    with pytest.raises(RuntimeError):
        blocks.mim_fit([squares[0], 0.0])
    with pytest.raises(RuntimeError):
        blocks.mim_fit(squares[:1])


def test_offset_and_mim_decks_measure_what_they_name():
    offset = blocks.offset_deck("h", "n", "int2")
    assert offset.count("\nop\n") == 2 and "alter vnull dc = e_null" in offset
    mim = blocks.mim_deck("h")
    assert all(f"W={side} L={side}" in mim for side in blocks.MIM_SIDES)
    assert ".include \"h\"" in mim


# noise

FREQUENCY = np.logspace(1, 8, 36)


def spectrum(white=15e-9, flicker=2e-11, rise=None):
    density = np.sqrt(white**2 + flicker / FREQUENCY)
    if rise:
        density = density * np.sqrt(1 + (FREQUENCY / rise) ** 2)
    return {"scale": FREQUENCY, "inoise_spectrum": density}


NOISE_LOG = """gain_db = 9.6e+01
f_unity = 2.4e+07
cin_f = 1.36e-13
ci_f = 2.0e-12
divider_f = 6.65e-01
out_diff = 3.1e-13
out_cm = 8.97e-01
onoise_total_r.xota.x67.x0.rbody = 4.97e-05
onoise_total_r.xota.x67.x0.rbody_1overf = 0.0e+00
onoise_total_r.xota.x67.x0.rbody_thermal = 4.97e-05
onoise_total_r.xbias.xr1.x0.rbody_thermal = 7.26e-08
onoise_total_r.xota.x67.x0.rhead_thermal = 2.70e-05
"""


def test_white_and_flicker_are_recovered():
    white, flicker, misfit = blocks.fit_noise(FREQUENCY, spectrum()["inoise_spectrum"], 1e6)
    assert white == pytest.approx(15e-9, rel=1e-6)
    assert flicker == pytest.approx(2e-11, rel=1e-6)
    assert misfit < 1e-9


def test_noise_figures_from_a_known_spectrum():
    figures = blocks.noise_figures(NOISE_LOG, spectrum(rise=5e6))
    assert figures["white_nv"] == pytest.approx(15, rel=0.03)
    assert figures["flicker_corner_hz"] == pytest.approx(2e-11 / 15e-9**2, rel=0.05)
    assert figures["f_unity_hz"] == pytest.approx(2.4e7)
    # 1 / beta = (Ci + Cs + Cp) / Ci + Cin / Ci
    assert figures["beta"] == pytest.approx(1 / (1 / 0.665 + 0.136 / 2.0), rel=1e-9)
    assert figures["poly_noise_v"] == pytest.approx(4.97e-05 + 7.26e-08, rel=1e-9)


def test_silent_poly_resistors_fail():
    log = re.sub(r"(rbody_thermal = )\S+", r"\g<1>0.0e+00", NOISE_LOG)
    with pytest.raises(RuntimeError, match="poly"):
        blocks.noise_figures(log, spectrum())
    log = "\n".join(line for line in NOISE_LOG.splitlines() if "rbody" not in line)
    with pytest.raises(RuntimeError, match="poly"):
        blocks.noise_figures(log, spectrum())


def test_missing_or_garbled_noise_values_fail():
    with pytest.raises(RuntimeError, match="f_unity"):
        blocks.noise_figures(NOISE_LOG.replace("f_unity = 2.4e+07", "f_unity = ???"), spectrum())
    with pytest.raises(RuntimeError, match="cin_f"):
        blocks.noise_figures(NOISE_LOG.replace("cin_f = 1.36e-13", "cin_f = -1.36e-13"), spectrum())
    short = {name: column[:-1] for name, column in spectrum().items()}
    with pytest.raises(RuntimeError, match="points"):
        blocks.noise_figures(NOISE_LOG, short)


def test_noise_that_is_not_white_plus_flicker_fails():
    bumped = spectrum()
    bumped["inoise_spectrum"] = bumped["inoise_spectrum"] * (1 + 2 * np.exp(-np.log(FREQUENCY / 1e4) ** 2))
    with pytest.raises(RuntimeError, match="misses"):
        blocks.noise_figures(NOISE_LOG, bumped)


# comparator

def search_log(thresholds, supply=1.8, undecided=None):
    """What the deck prints for a comparator with the given threshold after each previous state,
    following the same successive approximation."""
    lines = []
    for name, before in BEFORE.items():
        low, high = -SEARCH_RANGE, SEARCH_RANGE
        for step in range(SEARCH_STEPS):
            middle = (low + high) / 2
            decision = middle > thresholds[name]
            d, db = (supply, 2e-7) if decision else (2e-7, supply)
            if undecided is not None and step == undecided:
                d = db = supply / 2
            lines += [f"const.trial_before = {before:.11e}", f"tran{step + 1}.trial_vin = {middle:.12e}",
                      f"tran{step + 1}.trial_d = {d:.12e}", f"tran{step + 1}.trial_db = {db:.12e}"]
            if decision:
                high = middle
            else:
                low = middle
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("low, high", [(3.2e-3, 3.25e-3), (-1.1e-3, -1.2e-3)])
def test_threshold_after_either_state(low, high):
    figures = blocks.comparator_figures(blocks.parse_trials(search_log({"low": low, "high": high})))
    assert figures["resolution_uv"] == pytest.approx(2 * SEARCH_RANGE / 2**SEARCH_STEPS * 1e6)
    assert figures["resolution_uv"] < 20
    assert figures["offset_after_low_uv"] == pytest.approx(low * 1e6, abs=figures["resolution_uv"] / 2)
    assert figures["offset_after_high_uv"] == pytest.approx(high * 1e6, abs=figures["resolution_uv"] / 2)
    assert figures["offset_uv"] == pytest.approx((low + high) / 2 * 1e6, abs=figures["resolution_uv"] / 2)
    assert figures["hysteresis_uv"] == pytest.approx((high - low) * 1e6, abs=figures["resolution_uv"])


def test_threshold_from_decisions_in_any_order():
    trials = [(0.0, 1), (-0.004, 0), (-0.002, 1), (-0.003, 0), (-0.0025, 1)]
    assert blocks.threshold(trials) == pytest.approx((-0.00275, 0.0005))
    assert blocks.threshold(trials[::-1]) == pytest.approx((-0.00275, 0.0005))


def test_contradicting_decisions_fail():
    with pytest.raises(RuntimeError, match="low at"):
        blocks.threshold([(0.001, 0), (0.002, 1), (0.0015, 0), (0.0012, 1), (0.0018, 0)])


def test_threshold_outside_the_search_fails():
    with pytest.raises(RuntimeError, match="bracket"):
        blocks.comparator_figures(blocks.parse_trials(search_log({"low": 0.07, "high": 0.0})))


def test_undecided_comparator_fails():
    with pytest.raises(RuntimeError, match="no clear decision"):
        blocks.parse_trials(search_log({"low": 0.0, "high": 0.0}, undecided=4))


def test_missing_or_garbled_trials_fail():
    log = search_log({"low": 1e-3, "high": 1e-3})
    cut = log.splitlines()
    with pytest.raises(RuntimeError, match="trials"):
        blocks.parse_trials("\n".join(cut[:-4]) + "\n")
    with pytest.raises(RuntimeError, match="trials"):
        blocks.parse_trials(log.replace("trial_d = 1.8", "trial_d = x1.8", 1))
    with pytest.raises(RuntimeError, match="unknown state"):
        blocks.parse_trials(log.replace("trial_before = -2.00000000000e-01", "trial_before = -3.00000000000e-01", 1))
