"""Charge transfer of Int1 with forced decisions: gain before trim, offset and charge injection.

Int1 (et_int1 from et_bias, et_vcm, et_chop and et_clkgen) integrates a few cycles at each of
three inputs, +0.7 FS, 0 and -0.7 FS, with decisions forced from the testbench. Each step of the
output is

    v1[n+1] - v1[n] = alpha u + gamma - beta d[n] - echo d[n-1] + leak v1[n]

so alpha is the input's charge per volt, beta + echo the DAC's (c1 Vr (1 + t)), gamma the offset
and the charge injection, and the converter's gain before trim is alpha Vr / (beta + echo) with Vr
the difference of the testbench's reference sources. The echo term is coupling from the bottom
plates straight into the summing nodes: it moves v1 within a cycle by the change of the DAC level
and sums to nothing over a conversion, so it counts toward the DAC's charge. With --chop the input is zero and the two chopper states are
compared instead, each after its own reset: the chopped result keeps half their difference.
"""

import argparse
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import ngspice

FULL_SCALE = 0.9
REFP, REFN = 1.35, 0.45
VREF = REFP - REFN
ROOT = Path(__file__).resolve().parent.parent
LEVEL = ROOT / "spice" / "et_int1.spice"
OTA = "xint1.xota"
CTL = OTA + ".ctl"


@dataclass(frozen=True)
class Segment:
    """Cycles at one input and chopper state, after reset_cycles of reset."""

    vin: float
    decisions: tuple
    chop: int = 0
    reset_cycles: int = 0


# decisions that keep v1 within the plan's 1.5 Vr c1 at each input; the first step after a reset carries
# the reset switches' release and is fitted on its own, and ten cycles keep a run within 40 s
PLAIN = (
    Segment(+0.7 * FULL_SCALE, (1, 1, -1), reset_cycles=1),
    Segment(0.0, (1, 1, -1)),
    Segment(-0.7 * FULL_SCALE, (-1, -1, 1)),
)
# the two chopper states run as two transients side by side from the same start, so that the
# settling of the common modes after the operating point, the same in both, drops out of the
# difference
CHOPPED = (
    Segment(0.0, (1, -1, -1, 1), chop=0, reset_cycles=1),
    Segment(0.0, (1, -1, -1, 1), chop=1, reset_cycles=1),
)


@dataclass(frozen=True)
class Timing:
    period: float = 1e-6
    first_rise: float = 0.5e-6
    edge: float = 2e-9
    # the transient's step limit; 0 leaves ngspice's own, the 5 ns print step
    max_step: float = 0.0

    def rise(self, cycle):
        return self.first_rise + cycle * self.period


# The chopper comparison at a 10 ns step limit: at ss_hot samples 1 and 13 moved by 0.15 and 1.3 uV,
# within the bench's resolution of about 1 uV (sample 13 read 2.20 uV at 5 ns, and 1.02, 1.03 and
# 0.90 uV at trtol 10, trtol 20 and 10 ns), in a third less CPU time. The charge transfer, whose
# gain feeds the model, keeps 5 ns.
CHOP_MAX_STEP = 10e-9


@dataclass
class Schedule:
    """Every cycle of the transient in order: reset or counted, input, chopper state, decision."""

    reset: list
    vin: list
    chop: list
    decision: list
    segment: list

    @classmethod
    def of(cls, segments):
        schedule = cls([], [], [], [], [])
        for index, segment in enumerate(segments):
            rows = [(True, 0)] * segment.reset_cycles + [(False, d) for d in segment.decisions]
            for reset, decision in rows:
                schedule.reset.append(reset)
                schedule.vin.append(segment.vin)
                schedule.chop.append(segment.chop)
                schedule.decision.append(decision)
                schedule.segment.append(index)
        return schedule

    def __len__(self):
        return len(self.reset)

    def counted(self):
        return [n for n in range(len(self)) if not self.reset[n]]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value}" for time, value in points) + ")"


def steps(levels, at, edge):
    """A PWL that starts at levels[0] and moves to levels[n] at time at[n]."""
    points = [(0, levels[0])]
    for level, time in zip(levels[1:], at[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, level)]
    return pwl(points)


def cells_text(header, netlist):
    return f'.include "{header}"\n.include "{netlist}"\n.include "{LEVEL}"\n'


def circuit(schedule, timing):
    """Sources, the blocks and Int1's loads; every level change falls in phase 2 or reset."""
    high = "{vddd}"
    cycles = len(schedule)
    change = [timing.rise(n) - 0.4 * timing.period for n in range(cycles)]
    # the decision of cycle n is set during its phase 1 and used in its phase 2; CHOP moves at the
    # same time, which at a segment boundary falls in reset
    decide = [timing.rise(n) + 0.2 * timing.period for n in range(cycles)]
    vin_p = [0.9 + v / 2 for v in schedule.vin]
    vin_n = [0.9 - v / 2 for v in schedule.vin]
    d = [high if value > 0 else 0 for value in schedule.decision]
    db = [0 if value > 0 else high for value in schedule.decision]
    reset_levels = [high if value else 0 for value in schedule.reset]
    chop_levels = [high if value else 0 for value in schedule.chop]
    # RST falls 1 ns after the CLK rise that starts the first counted cycle of a segment
    reset_at = [timing.rise(n) + 1e-9 for n in range(cycles)]
    return f"""
* supplies and references
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vrefp refp_s 0 {REFP}
rrefp refp_s refp 50
vrefn refn_s 0 {REFN}
rrefn refn_s refn 50

* input through 5 kOhm a side
vinp inp_s 0 {steps(vin_p, change, timing.edge)}
rinp inp_s inp 5k
vinn inn_s 0 {steps(vin_n, change, timing.edge)}
rinn inn_s inn 5k

* clock, reset, chopper and forced decisions
vclk clk_s 0 pulse(0 {high} {timing.first_rise - timing.edge / 2:.12g} {timing.edge} {timing.edge} {timing.period / 2 - timing.edge:.12g} {timing.period})
rclk clk_s clk 50
vrst rst 0 {steps(reset_levels, reset_at, timing.edge)}
vchop chop 0 {steps(chop_levels, decide, timing.edge)}
vd d_s 0 {steps(d, decide, timing.edge)}
rd d_s d 50
vdb db_s 0 {steps(db, decide, timing.edge)}
rdb db_s db 50
vtrim4 trim4 0 {high}
vtrim0 trim0 0 0
vpd pd 0 0

* blocks
xbias vdda 0 ib1 ib2 pdi pdib et_bias
xib2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xvcm refp refn vcmo vcmi vcmc 0 et_vcm
xchop vdda 0 inp inn chop pdi up un et_chop
xclk vddd 0 clk d db rst pd p1 p1b p1d p1db p2 p2b p2d p2db p2dp p2dpb p2dn p2dnb latch rsti rstib pdi pdib et_clkgen
xint1 vdda 0 up un refp refn vcmi vcmo ib1 v1p v1n p1 p1b p1d p1db p2 p2b p2dp p2dpb p2dn p2dnb rsti rstib
+ pdi pdib trim0 trim0 trim0 trim0 trim4 et_int1

* Int2's sampling capacitor with the adder's a1 branch on v1, the adder's b0 branch on u
xl1p v1p 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
xl1n v1n 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
xlup up 0 sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3 MF=1 m=1
xlun un 0 sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3 MF=1 m=1
"""


def transient_deck(cells, schedule, timing, name="transfer"):
    """The forced decisions from the reset state; the SC CMFB node is held at its continuous-time
    equivalent through the operating point and let go 10 ns into the first reset cycle."""
    stop = timing.rise(len(schedule))
    return f"""* Int1 charge transfer, forced decisions
{cells}{circuit(schedule, timing)}
{ngspice.cmfb_release(OTA, "v1p", "v1n", "vcmo")}
.options klu
.save v(v1p) v(v1n) v(xint1.sump) v(xint1.sumn) v({CTL})
.tran 5n {stop:.12g}{f" 0 {timing.max_step:.12g}" if timing.max_step else ""}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(v1p) v(v1n) v(xint1.sump) v(xint1.sumn) v({CTL})
.endc
.end
"""


def samples(path, schedule, timing):
    """v1 and the summing nodes' difference at the end of every phase 2, and once before the first,
    with the SC CMFB node's level at the start.

    v1 is read where the integration has settled. Read in phase 1 it would also carry the bottom
    plates' coupling into the summing nodes, which the next phase 2 takes back.
    """
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 6:
        raise RuntimeError(f"{path} holds no waveform")
    time = data[:, 0]
    instants = [timing.rise(n) - 0.02 * timing.period for n in range(len(schedule) + 1)]
    instants = [instant for instant in instants if instant <= time[-1]]
    v1 = np.interp(instants, time, data[:, 1] - data[:, 2])
    summing = np.interp(instants, time, data[:, 3] - data[:, 4])
    return v1, summing[1:], float(data[0, 5])


@dataclass
class Fit:
    """Least-squares fit of the steps: a constant for each segment and for each first step after a
    reset, a shared beta and a shared leak."""

    constants: np.ndarray
    beta: float
    echo: float
    leak: float
    residual: float


def steps_in_segment(schedule, length):
    """Counted cycles whose end of phase 2 was read; a reset that follows starts only after it."""
    return [n for n in schedule.counted() if n + 1 < length]


def previous_decision(schedule, n):
    """The DAC level of the cycle before n; in reset D is low, which the clock generator takes as -1."""
    if n == 0 or schedule.reset[n - 1]:
        return -1
    return schedule.decision[n - 1]


def fit_steps(v1, schedule, leak=True):
    counted = steps_in_segment(schedule, len(v1))
    segments = sorted(set(schedule.segment[n] for n in counted))
    releases = [n for n in counted if n > 0 and schedule.reset[n - 1]]
    if len(counted) < len(segments) + len(releases) + 3 + leak:
        raise RuntimeError("too few counted cycles to fit")
    rows, targets = [], []
    for n in counted:
        row = [1.0 if schedule.segment[n] == segment and n not in releases else 0.0 for segment in segments]
        row += [1.0 if n == release else 0.0 for release in releases]
        rows.append(row + [-schedule.decision[n], -previous_decision(schedule, n)] + [v1[n]] * leak)
        targets.append(v1[n + 1] - v1[n])
    rows, targets = np.array(rows), np.array(targets)
    solution, *_ = np.linalg.lstsq(rows, targets, rcond=None)
    residual = float(np.sqrt(np.mean((rows @ solution - targets) ** 2)))
    constants = np.full(max(schedule.segment) + 1, np.nan)
    constants[segments] = solution[: len(segments)]
    beta, echo = solution[len(segments) + len(releases):][:2]
    return Fit(constants, float(beta + echo), float(echo), float(solution[-1]) if leak else 0.0, residual)


def opamp_offset(summing, v1, schedule):
    """Summing-node difference at zero output, from the settled ends of the counted phases 2.

    v1 moves the summing nodes by v1/A, so the offset is the intercept of a line through them.
    """
    counted = [n for n in steps_in_segment(schedule, len(v1)) if not schedule.reset[n - 1]]
    slope, intercept = np.polyfit(v1[[n + 1 for n in counted]], summing[counted], 1)
    return float(intercept), float(slope)


def plain_figures(fit, summing, v1, schedule):
    plus, zero, minus = fit.constants
    vin = schedule.vin[schedule.segment.index(0)]
    alpha = (plus - minus) / (2 * vin)
    gain = alpha * VREF / fit.beta
    offset = zero / alpha
    vos, slope = opamp_offset(summing, v1, schedule)
    # the op-amp's offset enters each step as -c1 Vos, so its input-referred share is -Vos
    return {
        "gain_err_pct": abs(gain - 1) * 100,
        "gain_err_signed_pct": (gain - 1) * 100,
        "c1_input": alpha,
        "c1_dac": fit.beta / VREF,
        "echo": fit.echo / fit.beta,
        "leak": fit.leak,
        "offset_uv": offset * 1e6,
        "opamp_offset_uv": -vos * 1e6,
        "injection_uv": (offset + vos) * 1e6,
        "offset_abs_uv": abs(offset) * 1e6,
        "opamp_gain_db": 20 * np.log10(1 / abs(slope)) if slope else float("inf"),
        "fit_residual_uv": fit.residual * 1e6,
    }


def chop_figures(fit, schedule, summing=None, v1=None):
    """Offsets of the two chopper states and half their difference; with the summing nodes, the
    op-amp's own offset and the charge injection of state 0 as well."""
    plain, swapped = fit.constants
    alpha = fit.beta / VREF
    residual = (plain - swapped) / 2 / alpha
    figures = {
        "offset_chop0_uv": plain / alpha * 1e6,
        "offset_chop1_uv": swapped / alpha * 1e6,
        "chop_residual_uv": residual * 1e6,
        "chop_residual_abs_uv": abs(residual) * 1e6,
        "fit_residual_uv": fit.residual * 1e6,
    }
    if summing is not None:
        vos, slope = opamp_offset(summing, v1, schedule)
        figures |= {
            "offset_abs_uv": abs(plain / alpha) * 1e6,
            "opamp_offset_uv": -vos * 1e6,
            "injection_uv": (plain / alpha + vos) * 1e6,
            "opamp_gain_db": 20 * np.log10(1 / abs(slope)) if slope else float("inf"),
        }
    return figures


def simulate(folder, cells, runs, timing):
    """v1 and the summing nodes of each run's schedule, joined as one schedule would read them.

    Every run after the first starts with a reset cycle, whose start state is never used, so its
    first sample is dropped and the rest line up with the joined schedule.
    """
    names = [f"transfer{index}" for index in range(len(runs))]
    ngspice.run({folder / f"{name}.sp": transient_deck(cells, schedule, timing, name) for name, schedule in zip(names, runs)})
    v1_parts, summing_parts, controls = [], [], []
    for index, (name, schedule) in enumerate(zip(names, runs)):
        if not schedule.reset[0]:
            raise RuntimeError("a run must start in reset")
        v1, summing, control = samples(folder / f"{name}.dat", schedule, timing)
        controls.append(control)
        if len(v1) < len(schedule) + 1:
            raise RuntimeError(f"the transient {name} stopped early")
        v1_parts.append(v1 if index == 0 else v1[1:])
        summing_parts.append(summing)
    return np.concatenate(v1_parts), np.concatenate(summing_parts), controls


def measure(folder, header, netlist, chop=False, timing=Timing()):
    cells = cells_text(header, netlist)
    if chop:
        timing = replace(timing, max_step=CHOP_MAX_STEP)
        runs = [Schedule.of([segment]) for segment in CHOPPED]
        schedule = Schedule.of(CHOPPED)
    else:
        runs = [Schedule.of(PLAIN)]
        schedule = runs[0]
    v1, summing, controls = simulate(folder, cells, runs, timing)
    # the chopper comparison leaves the leak out: the zero-input steps stay small, and the transfer
    # bench measures the leak
    fit = fit_steps(v1, schedule, leak=not chop)
    figures = chop_figures(fit, schedule, summing, v1) if chop else plain_figures(fit, summing, v1, schedule)
    figures["ctl_op"] = controls[0]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--chop", action="store_true", help="compare the two chopper states at zero input")
    arguments = parser.parse_args(argv)
    figures = measure(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], arguments.chop)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
