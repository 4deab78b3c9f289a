"""Chopped OSR-64 conversion of the whole circuit, against the ideal modulator.

The coefficients of the ideal modulator come from the schematic netlists in build/netlist, never
from the simulated netlist, whose drawn cells are extracted and renumbered.
"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import caps, ngspice
from .decimate import chopped, coi2, estimate
from .modulator import chopped_result

FULL_SCALE = 0.9
REFP, REFN = 1.35, 0.45
ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/et_int1.spice", "spice/et_int2.spice", "spice/et_adc.spice"]
OTA = "xadc.xint1.xota"


@dataclass(frozen=True)
class Timing:
    """One half of a chopped result: power-up reset, then N counted decisions.

    The two halves run as two transients side by side, so that a conversion stays within the
    run-time budget. CHOP changes only while RST is high.
    """

    count: int = 64
    period: float = 1e-6
    first_rise: float = 0.5e-6
    power_up_cycles: int = 3
    edge: float = 2e-9

    def rise(self, cycle):
        return self.first_rise + cycle * self.period

    @property
    def start(self):
        """The cycle whose CLK rise ends the reset and starts phase 1 of decision 0.

        The transient starts from an operating point that holds Int1's SC CMFB node where the
        sampled loop settles, so three cycles of reset serve here as between the two halves.
        The product's first reset after power-up lasts twelve cycles.
        """
        return self.power_up_cycles

    @property
    def reset_end(self):
        return self.rise(self.start) + 1e-9

    @property
    def chop_flip(self):
        return self.rise(self.start // 2) + 200e-9

    def samples(self):
        """Decision n is taken as phase 1 of cycle n ends and read on the CLK rise of cycle n + 1."""
        return np.array([self.rise(self.start + n + 1) for n in range(self.count)]) + 100e-9

    @property
    def stop(self):
        return self.samples()[-1] + 50e-9


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value}" for time, value in points) + ")"


def deck(timing, vin_fs, header, netlist, swapped, code=16, ctl=None):
    """The transient of one half, or with ctl None the operating point that gives ctl."""
    edge, high = timing.edge, "{vddd}"
    reset = [(0, high), (timing.reset_end, high), (timing.reset_end + edge, 0)]
    chop = [(0, 0), (timing.chop_flip, 0), (timing.chop_flip + edge, high if swapped else 0)]
    differential = vin_fs * FULL_SCALE
    trim = "\n".join(f"vtrim{bit} trim{bit} 0 {high if code >> bit & 1 else 0}" for bit in range(5))
    levels = "\n".join(f'.include "{ROOT / level}"' for level in LEVELS)
    return f"""* {'swapped' if swapped else 'plain'} half of a chopped conversion, vin = {vin_fs} FS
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
{analysis(timing, ctl)}.end
"""


def analysis(timing, ctl):
    if ctl is None:
        return f"""{ngspice.cmfb_servo(OTA, "xadc.v1p", "xadc.v1n", "xadc.vcmo")}.control
op
echo "ctl_op = $&v({OTA}.ctl)"
.endc
"""
    # KLU cut the run time of a conversion by 28% with the same codes; no .noise runs here. A step
    # limit of 50 ns in place of 10 ns between the edges gave the same codes in 6% less time
    return f""".options klu
.ic v({OTA}.ctl)={ctl:.6f}
.save v(d) i(vdda)
.tran 10n {timing.stop:.12g} 0 50n
.control
set wr_singlescale
set wr_vecnames
run
wrdata conv.dat v(d) i(vdda)
.endc
"""


def simulate(folders, texts):
    """Both halves at once, one ngspice process each."""
    ngspice.run({folder / "conv.sp": text for folder, text in zip(folders, texts)})
    results = []
    for folder in folders:
        data = np.loadtxt(folder / "conv.dat", skiprows=1)
        if data.ndim != 2 or data.shape[1] < 3:
            raise RuntimeError(f"{folder.name}/conv.dat holds no waveform")
        results.append(data)
    return results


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
    header = os.environ["SIGNOFF_HEADER"]
    # CHOP is low in both halves at the start, so one operating point serves both
    operating = folder / "operating" / "conv.sp"
    log = ngspice.run({operating: deck(timing, vin_fs, header, netlist, False)})[operating]
    ctl = ngspice.value(log, "ctl_op")
    texts = [deck(timing, vin_fs, header, netlist, swapped, ctl=ctl) for swapped in (False, True)]
    runs = simulate([folder / "plain", folder / "swapped"], texts)

    coefficients, step = caps.schematic_design(ROOT / "build" / "netlist")
    vref = coefficients.vref
    halves = [decisions(data[:, 0], data[:, 1], timing.samples(), vddd / 2) for data in runs]
    measured = chopped(*halves, vref)
    ideal = chopped_result(vin_fs * FULL_SCALE, timing.count, coefficients)

    currents = []
    for data in runs:
        window = (data[:, 0] >= timing.rise(timing.start)) & (data[:, 0] <= timing.stop)
        time, supply = data[window, 0], data[window, 2]
        currents.append(-np.trapezoid(supply, time) / (time[-1] - time[0]))

    print(f"code_plain = {coi2(halves[0])}")
    print(f"code_swapped = {coi2(halves[1])}")
    print(f"result_plain_v = {estimate(halves[0], vref):.9f}")
    print(f"result_swapped_v = {estimate(halves[1], vref):.9f}")
    print(f"chopped_v = {measured:.9f}")
    print(f"ideal_chopped_v = {ideal:.9f}")
    print(f"c1 = {coefficients.c1:.6f}")
    print(f"c2 = {coefficients.c2:.6f}")
    print(f"trim_step_pct = {step * 100:.6f}")
    print(f"err_pct_fs = {abs(measured - ideal) / FULL_SCALE * 100:.6f}")
    print(f"idda_ua = {np.mean(currents) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
