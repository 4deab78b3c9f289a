"""Chopped OSR-64 conversion of the whole circuit with et_seq in the loop, against the ideal
modulator and against the model.

et_seq runs in the transient through d_cosim and drives RST, CHOP and PD as the product does: asleep
after power-on, the WAKE, the first half, the reset with the chop swap, the second half, and asleep
again at DONE. The decisions are
read from D on the CLK rises that follow each fall of RST, decimated here and compared with the
S that et_seq reports. The coefficients of the ideal modulator and of the model come from the
schematic netlists in build/netlist, never from the simulated netlist, whose drawn cells are
extracted and renumbered. The host stops CLK after DONE, and the current asleep is read 50 us later.
"""

import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import cosim, model, ngspice, parameters
from .decimate import chopped, coi2, estimate, full_scale_sum
from .modulator import chopped_result

FULL_SCALE = 0.9
REFP, REFN = 1.35, 0.45
ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/et_int1.spice", "spice/et_int2.spice", "spice/et_adc.spice"]
OTA = "xadc.xint1.xota"
RESIDUE = ("xadc.v2p", "xadc.v2n")
SUPPLIES = ("vdda", "vddd", "vrefp", "vrefn")
# the model's own benches run beside the conversion where the model rows are judged
MODEL_POINT = 0.7


@dataclass(frozen=True)
class Timing:
    """The testbench's clock, power-on and START; everything after START is et_seq's."""

    count: int = 64
    period: float = 1e-6
    first_rise: float = 0.5e-6
    edge: float = 2e-9
    power_on: float = 0.2e-6
    start_cycle: int = 2
    wake: int = 32
    sleep: float = 55e-6
    sleep_read: float = 50e-6

    def rise(self, cycle):
        return self.first_rise + cycle * self.period

    def cycle(self, instant):
        """The cycle whose CLK rise is nearest to instant."""
        return int(round((instant - self.first_rise) / self.period))

    @property
    def start_window(self):
        """START is high across the CLK rise of start_cycle, the first that et_seq takes after POR_N
        rises (its synchronizer holds the two before)."""
        return self.rise(self.start_cycle) - 0.49 * self.period, self.rise(self.start_cycle) + 0.3 * self.period

    @property
    def done(self):
        """The CLK rise that raises DONE and PD: the WAKE, two 3-cycle resets and two halves after START.

        A sequencer slower than this gives no DONE when the outputs are probed, which fails the run.
        """
        return self.rise(self.start_cycle + self.wake + 2 * (3 + self.count))

    @property
    def probe(self):
        return self.done + 0.38 * self.period

    @property
    def clock_stop(self):
        """The host stops CLK low after the fall that follows DONE, and the macro sleeps."""
        return self.done + 0.5 * self.period

    @property
    def stop(self):
        return self.done + self.sleep

    def clock(self, high):
        """PWL points of CLK: 2 ns edges centred on each rise and fall, until clock_stop."""
        points = [(0, 0)]
        cycle = 0
        while self.rise(cycle) < self.clock_stop:
            rise = self.rise(cycle)
            fall = rise + 0.5 * self.period
            points += [(rise - self.edge / 2, 0), (rise + self.edge / 2, high),
                       (fall - self.edge / 2, high), (fall + self.edge / 2, 0)]
            cycle += 1
        return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value}" for time, value in points) + ")"


def deck(timing, vin_fs, header, netlist, program, code=16):
    edge, high = timing.edge, "{vddd}"
    power = [(0, 0), (timing.power_on, 0), (timing.power_on + edge, high)]
    start_on, start_off = timing.start_window
    start = [(0, 0), (start_on, 0), (start_on + edge, high), (start_off, high), (start_off + edge, 0)]
    differential = vin_fs * FULL_SCALE
    trim = "\n".join(f"vtrim{bit} trim{bit} 0 {high if code >> bit & 1 else 0}" for bit in range(5))
    levels = "\n".join(f'.include "{ROOT / level}"' for level in LEVELS)
    outputs = " ".join(f"v({node})" for node in ("d", "rst", "chop"))
    residue = " ".join(f"v({node})" for node in RESIDUE)
    currents = " ".join(f"i({source})" for source in SUPPLIES)
    others = " ".join(f"i({source})" for source in SUPPLIES[1:])
    probes = cosim.probes(timing.probe)
    return f"""* chopped conversion with et_seq in the loop, vin = {vin_fs} FS
.include "{header}"
.include "{netlist}"
{levels}

* supplies and references
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vrefp refp_s 0 {REFP}
rrefp refp_s refp 50
vrefn refn_s 0 {REFN}
rrefn refn_s refn 50

* input through 5 kOhm a side
vinp inp_s 0 {0.9 + differential / 2:.9f}
rinp inp_s inp 5k
vinn inn_s 0 {0.9 - differential / 2:.9f}
rinn inn_s inn 5k

* clock, power-on, START, AWAKE low and OSR 64
vclk clk_s 0 {pwl(timing.clock(high))}
rclk clk_s clk 50
vpor por_n 0 {pwl(power)}
vstart start 0 {pwl(start)}
vawake awake 0 0
vosr1 osr_sel1 0 0
vosr0 osr_sel0 0 0
{trim}

xadc vdda vddd 0 inp inn refp refn clk rst pd chop trim0 trim1 trim2 trim3 trim4 d et_adc

{cosim.lines(program)}
* the SC CMFB node is held at its continuous-time equivalent through the operating point and let
* go inside the reset that RST holds from power-on
{ngspice.cmfb_release(OTA, "xadc.v1p", "xadc.v1n", "xadc.vcmo")}
* KLU cut the run time of a conversion by 28% with the same codes; no .noise runs here
.options klu
* a truncation-error tolerance of 10 against the default 7 takes 11 to 15% fewer Newton iterations
* with the same codes at the four corners and the unquantised result within 1.2 uV (1.3 uV between
* reltol 1e-4 and 1e-5 at ss_cold); at 20 a decision near the comparator's threshold flipped at tt
.options trtol=10
.save v(d) {currents} {residue} {' '.join(f'v({node})' for node in cosim.OUTPUTS)}
.tran 10n {timing.stop:.12g} 0 50n
.control
* this ngspice is built with OpenMP and runs two threads by default, which took 1.6 times the CPU
* time of one for about the same wall time; the deck sets one thread itself rather than rely on a
* start-up file
set num_threads=1
* ngspice drops trtol to 1 for a deck with XSPICE devices unless xtrtol is set, and 1 took 1.8
* times as many time points; xtrtol keeps the deck's 10
set xtrtol=10
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata conv.dat {outputs} i(vdda) {residue} {others}
{probes}.endc
.end
"""


def crossings(time, level, threshold, falling):
    """Times at which level crosses threshold, falling or rising, by interpolation."""
    above = level > threshold
    index = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    return time[index] + (threshold - level[index]) * (time[index + 1] - time[index]) / (level[index + 1] - level[index])


def decisions(time, level, instants, threshold):
    values = np.interp(instants, time, level)
    if np.any(np.abs(values - threshold) < 0.25 * threshold):
        raise RuntimeError("D is between the rails at a sampling instant")
    return np.where(values > threshold, 1, -1)


def reading(timing, cycle, n):
    """When decision n of the half whose RST fell after the CLK rise of cycle is read: 100 ns after
    the rise of cycle n + 1. n = -1 is the decision held over from reset."""
    return timing.rise(cycle + n + 1) + 100e-9


def halves(data, timing, threshold):
    """The decisions of each half as the architecture defines them, from the waveforms alone.

    Each fall of RST comes just after the CLK rise that starts phase 1 of decision 0, and decision
    n is read on the CLK rise of cycle n + 1. CHOP must be low in the first half, high in the
    second, and move only while RST is high.
    """
    time, d, rst, chop = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    falls = crossings(time, rst, threshold, falling=True)
    if len(falls) != 2:
        raise RuntimeError(f"RST fell {len(falls)} times, not twice")
    rst_rises = crossings(time, rst, threshold, falling=False)
    moves = np.concatenate([crossings(time, chop, threshold, True), crossings(time, chop, threshold, False)])
    for move in moves:
        if np.interp(move, time, rst) < threshold:
            raise RuntimeError(f"CHOP moved at {move * 1e6:.3f} us while RST was low")

    result = []
    for number, fall in enumerate(falls):
        cycle = timing.cycle(fall)
        if not 0 < fall - timing.rise(cycle) < 0.1 * timing.period:
            raise RuntimeError(f"RST fell at {fall * 1e6:.4f} us, not just after a CLK rise")
        instants = np.array([reading(timing, cycle, n) for n in range(timing.count)])
        ends = [rise for rise in rst_rises if rise > fall]
        if not ends or ends[0] < timing.rise(cycle + timing.count) - 1e-9:
            raise RuntimeError(f"RST rose again before decision {timing.count - 1} of half {number} was read")
        level = np.interp(instants, time, chop) > threshold
        if not np.all(level == bool(number)):
            raise RuntimeError(f"CHOP is not {'high' if number else 'low'} through half {number}")
        result.append((decisions(time, d, instants, threshold), fall, instants[-1]))
    return result


def residue(data, timing, fall):
    """Int2's differential output at the end of the last integration of the half that RST's fall
    at fall starts: the phase 2 of decision count - 1, just before the CLK rise that reads it."""
    cycle = timing.cycle(fall)
    instant = timing.rise(cycle + timing.count) - 0.02 * timing.period
    return float(np.interp(instant, data[:, 0], data[:, 5] - data[:, 6]))


def unquantised(plain, swapped, residues, count, coefficients):
    """The chopped result with Int2's residue of each half added back, as model.Chopped.analog."""
    scale = coefficients.c1 * coefficients.c2 * full_scale_sum(count)
    vref = coefficients.vref
    return (estimate(plain, vref) + residues[0] / scale - estimate(swapped, vref) - residues[1] / scale) / 2


def delivered(data):
    """Current that each of VDDA, VDDD, REFP and REFN delivers into the macro, one column each."""
    return -data[:, [4, 7, 8, 9]]


def mean(time, values, start, end):
    """Time average of each column of values over start to end."""
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise RuntimeError(f"no waveform from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    return np.trapezoid(values[window], time[window], axis=0) / (time[window][-1] - time[window][0])


def pin_sum(currents):
    """The macro's current as pd_current counts it: each pin's current where it delivers, summed.

    The common-mode string's current enters at REFP and leaves at REFN, so it is counted once.
    """
    return float(np.sum(np.maximum(currents, 0.0)))


@dataclass(frozen=True)
class Energy:
    wake_nj: float
    run_nj: float
    osr256_nj: float
    sleep_ua: float
    mean_1hz_ua: float


def energy(time, currents, levels, timing, first, last, count=256, rate=1.0):
    """Energy of a chopped conversion from sleep, and the mean current at rate conversions a second.

    The run from the PD fall to DONE is measured; a conversion of count decisions a half adds
    2 (count - timing.count) cycles at the mean current of the measured halves. Between
    conversions the macro draws the current read at least sleep_read after PD rose.
    """
    wake_start = timing.rise(timing.start_cycle)
    halves = mean(time, currents, first, last)
    extra = 2 * (count - timing.count) * timing.period
    run_charge = mean(time, currents, wake_start, timing.done) * (timing.done - wake_start)
    wake_charge = mean(time, currents, wake_start, first) * (first - wake_start)
    charge = run_charge + halves * extra
    duration = timing.done - wake_start + extra
    sleep = mean(time, currents, timing.done + timing.sleep_read, timing.stop)
    average = (charge + sleep * (1 / rate - duration)) * rate
    return Energy(wake_nj=float(levels @ wake_charge) * 1e9, run_nj=float(levels @ run_charge) * 1e9,
                  osr256_nj=float(levels @ charge) * 1e9, sleep_ua=pin_sum(sleep) * 1e6,
                  mean_1hz_ua=pin_sum(average) * 1e6)


def main():
    run = parameters.Run.from_environment()
    vin_fs = float(os.environ["SIGNOFF_VIN_FS"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    timing = Timing()
    coefficients, _, sampling = parameters.design()
    program = cosim.compile_sequencer(run.folder / "sequencer")
    path = run.folder / "conv" / "conv.sp"

    def conversion():
        return ngspice.run({path: deck(timing, vin_fs, run.header, run.netlist, program)})[path]

    modelled = abs(vin_fs - MODEL_POINT) < 1e-9
    jobs = {"conversion": conversion} | (parameters.loop_benches(run) if modelled else {})
    results = parameters.side_by_side(jobs)
    data = np.loadtxt(path.parent / "conv.dat", skiprows=1)
    if data.ndim != 2 or data.shape[1] < 10:
        raise RuntimeError("conv.dat holds no waveform")
    (plain, first, _), (swapped, second, last) = halves(data, timing, vddd / 2)
    residues = [residue(data, timing, fall) for fall in (first, second)]

    outputs = cosim.result(results["conversion"], vddd)
    if outputs["done"] != 1 or outputs["busy"] != 0 or outputs["pd"] != 1 or outputs["err"] != 0:
        raise RuntimeError(f"et_seq gave done {outputs['done']}, busy {outputs['busy']}, pd {outputs['pd']} and "
                           f"err {outputs['err']} at the end")

    vref = coefficients.vref
    measured = chopped(plain, swapped, vref)
    ideal = chopped_result(vin_fs * FULL_SCALE, timing.count, coefficients)
    word = coi2(plain) - coi2(swapped)
    time = data[:, 0]
    currents = delivered(data)
    levels = np.array([float(os.environ["SIGNOFF_VDD"]), vddd, REFP, REFN])
    spent = energy(time, currents, levels, timing, first, last)

    print(f"code_plain = {coi2(plain)}")
    print(f"code_swapped = {coi2(swapped)}")
    print(f"result_plain_v = {estimate(plain, vref):.9f}")
    print(f"result_swapped_v = {estimate(swapped, vref):.9f}")
    print(f"chopped_v = {measured:.9f}")
    print(f"ideal_chopped_v = {ideal:.9f}")
    print(f"seq_word = {outputs['s']}")
    print(f"python_word = {word}")
    print(f"seq_diff = {abs(outputs['s'] - word)}")
    print(f"c1 = {coefficients.c1:.6f}")
    print(f"c2 = {coefficients.c2:.6f}")
    print(f"err_pct_fs = {abs(measured - ideal) / FULL_SCALE * 100:.6f}")
    print(f"v2_end_plain_v = {residues[0]:.9f}")
    print(f"v2_end_swapped_v = {residues[1]:.9f}")
    print(f"idda_ua = {mean(time, currents, first, last)[0] * 1e6:.3f}")
    print(f"wake_energy_nj = {spent.wake_nj:.4f}")
    print(f"run_energy_nj = {spent.run_nj:.4f}")
    print(f"energy_osr256_nj = {spent.osr256_nj:.4f}")
    print(f"sleep_current_ua = {spent.sleep_ua:.5f}")
    print(f"mean_current_1hz_ua = {spent.mean_1hz_ua:.5f}")
    if not modelled:
        return 0

    errors = parameters.loop_errors(results, sampling, coefficients)
    predicted = model.chopped(vin_fs * FULL_SCALE, timing.count, coefficients, errors)
    # the drawn Cs and Ci integrate with c1 0.9% above the schematic's, so the residue is scaled by
    # the c1 that the charge-transfer bench measures on the same netlist
    measured_c1 = results["charge-transfer"]["c1_input"]
    analog = unquantised(plain, swapped, residues, timing.count, replace(coefficients, c1=measured_c1))
    ideal_analog = model.chopped(vin_fs * FULL_SCALE, timing.count, coefficients).analog[0]

    print(f"model_chopped_v = {predicted.result[0]:.9f}")
    print(f"model_word = {predicted.sum[0]}")
    print(f"c1_measured = {measured_c1:.6f}")
    print(f"model_diff_pct_fs = {abs(predicted.result[0] - measured) / FULL_SCALE * 100:.6f}")
    print(f"analog_v = {analog:.9f}")
    print(f"model_analog_v = {predicted.analog[0]:.9f}")
    print(f"ideal_analog_v = {ideal_analog:.9f}")
    print(f"model_diff_uv = {abs(predicted.analog[0] - analog) * 1e6:.3f}")
    print(f"ideal_diff_uv = {abs(ideal_analog - analog) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
