import re
import numpy as np
import pytest

from ellipse_tally import ngspice, transfer
from ellipse_tally.transfer import CHOPPED, PLAIN, VREF, Schedule, Timing


def integrate(schedule, alpha, beta, gammas, leak=0.0, release=0.0, echo=0.0):
    """v1 late in each phase 1, by the step equation, with reset cycles holding v1 at zero.

    An echo moves v1 by the change of the DAC level from one cycle to the next (reset counts as -1).
    """
    v1 = [0.0]
    for n in range(len(schedule)):
        if schedule.reset[n]:
            v1.append(0.0)
            continue
        previous = -1 if n == 0 or schedule.reset[n - 1] else schedule.decision[n - 1]
        step = alpha * schedule.vin[n] + gammas[schedule.segment[n]] - (beta + echo) * schedule.decision[n] + echo * previous + leak * v1[-1]
        if n > 0 and schedule.reset[n - 1]:
            step += release
        v1.append(v1[-1] + step)
    return np.array(v1)


def test_gain_offset_and_leak_are_recovered():
    schedule = Schedule.of(PLAIN)
    # input charge 0.1% above the DAC's, 20 uV of offset at the input, a leak of 1e-4
    beta = 0.5 * VREF
    alpha = 0.5 * 1.001
    v1 = integrate(schedule, alpha, beta, [20e-6 * alpha] * 3, leak=-1e-4, release=3e-4)
    fit = transfer.fit_steps(v1, schedule)
    assert fit.beta == pytest.approx(beta, rel=1e-9)
    assert fit.leak == pytest.approx(-1e-4, rel=1e-6)
    summing = np.full(len(schedule), 5e-6)
    figures = transfer.plain_figures(fit, summing, v1, schedule)
    assert figures["gain_err_signed_pct"] == pytest.approx(0.1, rel=1e-6)
    assert figures["gain_err_pct"] == pytest.approx(0.1, rel=1e-6)
    assert figures["offset_uv"] == pytest.approx(20, rel=1e-6)
    # the summing nodes 5 uV apart are -5 uV at the input; the rest is injection
    assert figures["opamp_offset_uv"] == pytest.approx(-5, rel=1e-6)
    assert figures["injection_uv"] == pytest.approx(25, rel=1e-6)


def test_low_gain_reads_as_a_magnitude_with_its_sign_kept():
    schedule = Schedule.of(PLAIN)
    beta = 0.5 * VREF
    v1 = integrate(schedule, 0.5 * 0.9996, beta, [0.0] * 3)
    figures = transfer.plain_figures(transfer.fit_steps(v1, schedule), np.zeros(len(schedule)), v1, schedule)
    assert figures["gain_err_signed_pct"] == pytest.approx(-0.04, rel=1e-6)
    assert figures["gain_err_pct"] == pytest.approx(0.04, rel=1e-6)


def test_chopper_asymmetry_is_half_the_difference():
    schedule = Schedule.of(CHOPPED)
    beta = 0.5 * VREF
    # offsets of 30 uV and 10 uV at the input in the two states
    v1 = integrate(schedule, beta / VREF, beta, [30e-6 * 0.5, 10e-6 * 0.5], release=-2e-4)
    figures = transfer.chop_figures(transfer.fit_steps(v1, schedule, leak=False), schedule)
    assert figures["offset_chop0_uv"] == pytest.approx(30, rel=1e-6)
    assert figures["offset_chop1_uv"] == pytest.approx(10, rel=1e-6)
    assert figures["chop_residual_uv"] == pytest.approx(10, rel=1e-6)
    # the other order gives the other sign and the same magnitude
    v1 = integrate(schedule, beta / VREF, beta, [10e-6 * 0.5, 30e-6 * 0.5], release=-2e-4)
    figures = transfer.chop_figures(transfer.fit_steps(v1, schedule, leak=False), schedule)
    assert figures["chop_residual_uv"] == pytest.approx(-10, rel=1e-6)
    assert figures["chop_residual_abs_uv"] == pytest.approx(10, rel=1e-6)


def test_chopper_bench_splits_the_offset_of_state_0():
    schedule = Schedule.of(CHOPPED)
    beta = 0.5 * VREF
    v1 = integrate(schedule, beta / VREF, beta, [-40e-6 * 0.5, -44e-6 * 0.5], release=-2e-4)
    # the summing nodes sit 12 uV apart plus v1 over a gain of 1e4 (80 dB)
    summing = 12e-6 + v1[1:] / 1e4
    figures = transfer.chop_figures(transfer.fit_steps(v1, schedule, leak=False), schedule, summing, v1)
    assert figures["offset_abs_uv"] == pytest.approx(40, rel=1e-6)
    assert figures["opamp_offset_uv"] == pytest.approx(-12, rel=1e-6)
    assert figures["injection_uv"] == pytest.approx(-28, rel=1e-6)
    assert figures["opamp_gain_db"] == pytest.approx(80, rel=1e-6)
    assert figures["chop_residual_uv"] == pytest.approx(2, rel=1e-6)


def test_chopper_moves_only_in_reset():
    schedule = Schedule.of(CHOPPED)
    for n in range(1, len(schedule)):
        if schedule.chop[n] != schedule.chop[n - 1]:
            assert schedule.reset[n]


def test_only_counted_steps_are_fitted():
    schedule = Schedule.of(CHOPPED)
    used = transfer.steps_in_segment(schedule, len(schedule) + 1)
    assert used == schedule.counted()
    assert transfer.steps_in_segment(schedule, 4) == [1, 2]


def test_decisions_keep_v1_in_range():
    for segments in (PLAIN, CHOPPED):
        schedule = Schedule.of(segments)
        v1 = integrate(schedule, 0.5, 0.5 * VREF, [0.0] * len(segments))
        assert np.abs(v1).max() < 1.5 * VREF * 0.5


def test_short_waveform_fails(tmp_path):
    schedule = Schedule.of(PLAIN)
    timing = Timing()
    time = np.linspace(0, timing.rise(3), 200)
    np.savetxt(tmp_path / "transfer.dat", np.column_stack([time] + [np.zeros_like(time)] * 5), header="time a b c d ctl", comments="")
    v1, _, _ = transfer.samples(tmp_path / "transfer.dat", schedule, timing)
    assert len(v1) < len(schedule) + 1
    with pytest.raises(RuntimeError):
        transfer.fit_steps(v1, schedule)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "transfer.dat").write_text("time v1p\n0 0.9\n1e-6 0.9\n")
    with pytest.raises(RuntimeError):
        transfer.samples(tmp_path / "transfer.dat", Schedule.of(PLAIN), Timing())


def test_missing_value_in_a_log_fails():
    with pytest.raises(RuntimeError):
        ngspice.value("ctl = 0.7\n", "ctl_op")
    assert ngspice.value("ctl_op = 7.3867e-01\n", "ctl_op") == pytest.approx(0.73867)


def test_bottom_plate_echo_counts_toward_the_dac():
    schedule = Schedule.of(PLAIN)
    beta = 0.5 * VREF
    # 2.5% of Cs coupled from the bottom plates straight into the summing nodes
    v1 = integrate(schedule, 0.5, beta, [0.0] * 3, echo=0.025 * beta)
    fit = transfer.fit_steps(v1, schedule)
    assert fit.beta == pytest.approx(beta, rel=1e-9)
    assert fit.echo == pytest.approx(-0.025 * beta, rel=1e-6)
    figures = transfer.plain_figures(fit, np.zeros(len(schedule)), v1, schedule)
    assert figures["gain_err_pct"] == pytest.approx(0, abs=1e-9)


def test_transient_deck_runs_one_thread():
    text = transfer.transient_deck("cells", Schedule.of(PLAIN), Timing())
    assert "set num_threads=1" in text.split(".control")[1].split("\nrun\n")[0]


def test_only_the_chopper_comparison_takes_the_longer_step_limit():
    plain = transfer.transient_deck("cells", Schedule.of(PLAIN), Timing())
    assert re.search(r"(?m)^\.tran 5n [0-9.e+-]+$", plain)
    chopped = transfer.transient_deck("cells", Schedule.of(CHOPPED[:1]), Timing(max_step=transfer.CHOP_MAX_STEP))
    assert re.search(r"(?m)^\.tran 5n 5\.5e-06 0 1e-08$", chopped)
