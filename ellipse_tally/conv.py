"""Chopped OSR-64 conversion of the whole circuit in one transient, against the ideal modulator.

Run as a signoff command bench: it reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD,
SIGNOFF_VDDD and SIGNOFF_VIN_FS, and prints err_pct_fs and idda_ua.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import caps
from .decimate import chopped, coi2, estimate
from .modulator import chopped_result

FULL_SCALE = 0.9
REFP, REFN = 1.35, 0.45
ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/et_int1.spice", "spice/et_int2.spice", "spice/et_adc.spice"]


@dataclass(frozen=True)
class Timing:
    """One conversion pair: reset, count, swap the chopper under a second reset, count again."""

    count: int = 64
    period: float = 1e-6
    first_rise: float = 0.5e-6
    power_up_cycles: int = 12
    reset_cycles: int = 3
    edge: float = 2e-9

    def rise(self, cycle):
        return self.first_rise + cycle * self.period

    @property
    def starts(self):
        """The cycles whose CLK rise ends each reset and starts phase 1 of decision 0.

        The first reset also covers power-up: the SC common-mode loop of Int1 settles by about 0.7
        a cycle from wherever the operating point left it, so it is held for twelve cycles.
        """
        first = self.power_up_cycles
        return first, first + self.count + self.reset_cycles

    def samples(self, start):
        """Decision n is taken as phase 1 of cycle n ends and read on the CLK rise of cycle n + 1."""
        return np.array([self.rise(start + n + 1) for n in range(self.count)]) + 100e-9

    @property
    def swap(self):
        """The second reset starts just after the last decision of the first half is read."""
        return self.rise(self.starts[0] + self.count) + 200e-9

    @property
    def stop(self):
        return self.samples(self.starts[1])[-1] + 50e-9


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value}" for time, value in points) + ")"


def deck(timing, vin_fs, header, netlist, code=16):
    edge, high = timing.edge, "{vddd}"
    reset_end = [timing.rise(start) + 1e-9 for start in timing.starts]
    reset = [(0, high), (reset_end[0], high), (reset_end[0] + edge, 0), (timing.swap, 0), (timing.swap + edge, high),
             (reset_end[1], high), (reset_end[1] + edge, 0)]
    flip = timing.swap + timing.period
    chop = [(0, 0), (flip, 0), (flip + edge, high)]
    differential = vin_fs * FULL_SCALE
    trim = "\n".join(f"vtrim{bit} trim{bit} 0 {high if code >> bit & 1 else 0}" for bit in range(5))
    levels = "\n".join(f'.include "{ROOT / level}"' for level in LEVELS)
    return f"""* chopped conversion, vin = {vin_fs} FS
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

* clock, reset and chop
vclk clk_s 0 pulse(0 {high} {timing.first_rise - edge / 2:.12g} {edge} {edge} {timing.period / 2 - edge:.12g} {timing.period})
rclk clk_s clk 50
vrst rst 0 {pwl(reset)}
vchop chop 0 {pwl(chop)}
{trim}

xadc vdda vddd 0 inp inn refp refn clk rst chop trim0 trim1 trim2 trim3 trim4 d et_adc

.save v(d) i(vdda)
.tran 10n {timing.stop:.12g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata conv.dat v(d) i(vdda)
.endc
.end
"""


def simulate(folder, text):
    (folder / "conv.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "conv.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "conv.log").write_text(log)
    trouble = re.findall(r"(?m)^.*(?:\bError\b|error:|Timestep too small|simulation\(s\) aborted).*$", log)
    if done.returncode != 0 or trouble:
        raise RuntimeError(f"ngspice failed ({done.returncode}): {trouble[:2]}")
    data = np.loadtxt(folder / "conv.dat", skiprows=1)
    if data.ndim != 2 or data.shape[1] < 3:
        raise RuntimeError("conv.dat holds no waveform")
    return data


def decisions(time, level, instants, threshold):
    values = np.interp(instants, time, level)
    if np.any(np.abs(values - threshold) < 0.25 * threshold):
        raise RuntimeError("D is between the rails at a sampling instant")
    return np.where(values > threshold, 1, -1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vin_fs = float(os.environ["SIGNOFF_VIN_FS"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    timing = Timing()
    data = simulate(folder, deck(timing, vin_fs, os.environ["SIGNOFF_HEADER"], netlist))
    time, level, supply = data[:, 0], data[:, 1], data[:, 2]

    halves = [decisions(time, level, timing.samples(start), vddd / 2) for start in timing.starts]
    measured = chopped(*halves, 0.9)
    coefficients, step = caps.design(netlist.read_text())
    ideal = chopped_result(vin_fs * FULL_SCALE, timing.count, coefficients)

    window = (time >= timing.rise(timing.starts[0])) & (time <= timing.stop)
    current = -np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])

    print(f"code_plain = {coi2(halves[0])}")
    print(f"code_swapped = {coi2(halves[1])}")
    print(f"result_plain_v = {estimate(halves[0], 0.9):.9f}")
    print(f"result_swapped_v = {estimate(halves[1], 0.9):.9f}")
    print(f"chopped_v = {measured:.9f}")
    print(f"ideal_chopped_v = {ideal:.9f}")
    print(f"c1 = {coefficients.c1:.6f}")
    print(f"c2 = {coefficients.c2:.6f}")
    print(f"trim_step_pct = {step * 100:.6f}")
    print(f"err_pct_fs = {abs(measured - ideal) / FULL_SCALE * 100:.6f}")
    print(f"idda_ua = {current * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
