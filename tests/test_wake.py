import numpy as np
import pytest

from ellipse_tally import wake

VDD = 1.8
STEP = 10e-9
# PD up after the CLK rises at 15.5 and 44.5 us, for 2 and 52 cycles
SLEEPS = ((15.501e-6, 17.501e-6), (44.501e-6, 96.501e-6))
END = 123.5e-6
RUNNING = 0.9


def waves(recovery=None, currents=None, sleeps=SLEEPS, end=END):
    """Waveforms as the wake bench writes them: every line at RUNNING (a PMOS line RUNNING below
    VDDA) except where recovery(name, time since the last fall of PD) gives another level."""
    time = np.arange(0, end, STEP)
    phase = (time - 0.5e-6) % 1e-6
    clk = np.where((time > 0.5e-6) & (phase < 0.5e-6), VDD, 0.0)
    pd = np.zeros_like(time)
    for rise, fall in sleeps:
        pd[(time >= rise) & (time < fall)] = VDD
    falls = np.array([fall for _, fall in sleeps])
    since = np.full_like(time, np.inf)
    for fall in falls:
        since = np.where(time >= fall, time - fall, since)
    table = {"time": time, "v(clk)": clk, "v(pd)": pd}
    for name, (nodes, rail) in wake.LINES.items():
        level = np.full_like(time, RUNNING)
        if recovery is not None:
            level = recovery(name, since, level)
        value = VDD - level if rail == "vdda" else level
        for node in nodes:
            table[f"v({node})"] = value.copy()
    parts = currents or {"vdda": -10e-9, "vddd": -5e-9, "vrefp": -380e-9, "vrefn": 380e-9}
    for source, current in parts.items():
        table[f"i({source})"] = np.full_like(time, current)
    return table


def exponential(line, taus):
    """line recovers from 0 with time constant taus[k] after fall k; the others stay put."""
    def recovery(name, since, level):
        if name != line:
            return level
        result = level.copy()
        for (rise, fall), tau in zip(SLEEPS, taus):
            after = np.isfinite(since) & (since >= 0)
            time = np.arange(len(since)) * STEP
            window = after & (time >= fall)
            result[window] = RUNNING * (1 - np.exp(-since[window] / tau))
            asleep = (time >= rise) & (time < fall)
            result[asleep] = 0.0
        return result
    return recovery


def test_exponential_recovery_reads_its_one_percent_time():
    figures, slowest, unsettled = wake.measure(waves(exponential("Int1 output common mode", (3e-6, 3e-6))), VDD, VDD)
    expected = 3 * np.log(100)
    assert figures["wake_short_us"] == pytest.approx(expected, abs=0.3)
    assert figures["wake_long_us"] == pytest.approx(expected, abs=0.3)
    assert slowest == {"short": "Int1 output common mode", "long": "Int1 output common mode"}
    assert unsettled == []


@pytest.mark.parametrize("taus", [(2e-6, 4e-6), (4e-6, 2e-6)])
def test_the_worse_sleep_is_taken_in_either_order(taus):
    figures, _, _ = wake.measure(waves(exponential("VCMO", taus)), VDD, VDD)
    assert figures["wake_short_us"] == pytest.approx(taus[0] * 1e6 * np.log(100), abs=0.3)
    assert figures["wake_long_us"] == pytest.approx(taus[1] * 1e6 * np.log(100), abs=0.3)
    assert figures["wake_us"] == pytest.approx(4 * np.log(100), abs=0.3)


def test_a_pmos_line_is_held_against_vdda():
    # IB1 1.11 V below VDDA: 9 mV is 0.8% of that drop but 1.3% of its 0.69 V above VSS
    def recovery(name, since, level):
        return np.where(np.isfinite(since), 1.119, 1.11) if name == "IB1" else level
    figures, _, unsettled = wake.measure(waves(recovery), VDD, VDD)
    assert unsettled == []
    assert figures["wake_us"] < 1.0


def test_a_dead_line_prints_the_window_and_says_so():
    def recovery(name, since, level):
        return np.where(np.isfinite(since), 0.0, level) if name == "IB2" else level
    figures, slowest, unsettled = wake.measure(waves(recovery), VDD, VDD)
    assert unsettled == ["short", "long"]
    assert figures["wake_short_us"] == pytest.approx(27.0, abs=1e-3)
    assert figures["wake_long_us"] == pytest.approx(END * 1e6 - 96.501, abs=0.02)
    assert slowest["short"] == "IB2"


def test_a_line_that_leaves_the_band_again_counts_from_its_last_exit():
    # VCMI is back within the band after 2 us, out again from 10 to 12 us, then back for good
    def recovery(name, since, level):
        if name != "VCMI":
            return level
        away = (since < 2e-6) | ((since > 10e-6) & (since < 12e-6))
        return np.where(away, 0.8 * RUNNING, level)
    figures, _, _ = wake.measure(waves(recovery), VDD, VDD)
    assert 11.0 < figures["wake_short_us"] < 13.0


def test_current_asleep_counts_the_divider_once():
    figures, _, _ = wake.measure(waves(), VDD, VDD)
    assert figures["pd_vdda_ua"] == pytest.approx(0.010)
    assert figures["pd_vddd_ua"] == pytest.approx(0.005)
    assert figures["pd_refp_ua"] == pytest.approx(0.380)
    assert figures["pd_refn_ua"] == pytest.approx(-0.380)
    assert figures["pd_current_ua"] == pytest.approx(0.395)
    assert figures["pd_read_after_us"] >= 50


def test_current_asleep_follows_the_pin_that_delivers():
    currents = {"vdda": -20e-9, "vddd": -1e-9, "vrefp": 100e-9, "vrefn": -300e-9}
    figures, _, _ = wake.measure(waves(currents=currents), VDD, VDD)
    assert figures["pd_refp_ua"] == pytest.approx(-0.100)
    assert figures["pd_current_ua"] == pytest.approx(0.321)


def test_a_long_sleep_under_50_us_is_refused():
    with pytest.raises(RuntimeError):
        wake.measure(waves(sleeps=((15.501e-6, 17.501e-6), (44.501e-6, 90.501e-6))), VDD, VDD)


def test_a_missing_line_is_refused():
    table = waves()
    del table["v(xadc.xint2.xota.vbn)"]
    with pytest.raises(RuntimeError):
        wake.measure(table, VDD, VDD)


def test_a_file_is_read_and_a_garbled_or_missing_one_refused(tmp_path):
    path = tmp_path / "wake.dat"
    path.write_text(" time v(clk)\n 0 0\n 1e-9 1.8\n")
    assert list(wake.read(path)) == ["time", "v(clk)"]
    path.write_text(" time v(clk)\n 0 0\n 1e-9\n")
    with pytest.raises((RuntimeError, ValueError)):
        wake.read(path)
    path.write_text(" time v(clk)\n 1e-9 0\n 0 1.8\n")
    with pytest.raises(RuntimeError):
        wake.read(path)
    with pytest.raises(RuntimeError):
        wake.read(tmp_path / "none.dat")


def test_a_run_ended_after_the_short_sleep_reads_its_window():
    # the deck stops at 44.4 us when IB1 has not restarted after the short sleep
    def recovery(name, since, level):
        return np.where(np.isfinite(since), 0.0, level) if name == "IB1" else level
    figures, slowest, unsettled = wake.measure(waves(recovery, end=44.4e-6), VDD, VDD)
    assert unsettled == ["short"] and slowest == {"short": "IB1"}
    assert figures["wake_us"] == figures["wake_short_us"] == pytest.approx(44.4 - 17.501, abs=0.02)
    assert "pd_current_ua" not in figures


def test_a_run_ended_after_a_settled_short_sleep_is_refused():
    with pytest.raises(RuntimeError, match="had settled"):
        wake.measure(waves(end=44.4e-6), VDD, VDD)
