"""Trim span and steps of Int1's DAC-capacitor array, from a static charge measurement.

Int1 is held in phase 2 with its loop closed around Ci, and REFP carries a small AC drive. The
differential output then measures the charge that each side's DAC capacitors take from REFP,
which is the charge of a decision. The array is linear, so codes 0, 1, 2, 4, 8 and 16 under
both decisions give every code; code 31 checks that.

The converter gain is 1/(1 + t), where 1 + t is the DAC charge of both decisions together against
its value at zero trim, so the gain change of a code from code 16 is Q(16) / Q(code) - 1.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import ngspice

ROOT = Path(__file__).resolve().parent.parent
LEVEL = "spice/et_int1.spice"
REFP, REFN = 1.35, 0.45
# bridge-node leakage at 70 C reads below 1 kHz and Int1's roll-off above 100 kHz; in between the
# weights agree within 1e-5 of their value
FREQUENCY = 10e3
MEASURED = (0, 1, 2, 4, 8, 16, 31)
DECISIONS = ("high", "low")
BITS = 5

# largest error of the prediction of code 31 from the single bits, in LSB weights
LINEARITY_LIMIT = 0.02

# the servos must hold the outputs this close to VCMO and to each other, in volts
SERVO_LIMIT = 2e-3

PHASES = {
    "p1": 0, "p1b": 1, "p1d": 0, "p1db": 1, "p2": 1, "p2b": 0, "rst": 0, "rstb": 1,
}


def dac_levels(decision):
    """Logic levels of the DAC phases for a held decision."""
    high = decision == "high"
    return {"p2dp": int(high), "p2dpb": int(not high), "p2dn": int(not high), "p2dnb": int(high)}


def deck(header, netlist):
    sources = []
    for name in [*PHASES, "p2dp", "p2dpb", "p2dn", "p2dnb"]:
        sources.append(f"v{name} {name}_s 0 {{vddd * {PHASES.get(name, 0)}}}")
        sources.append(f"r{name} {name}_s {name} 50")
    trims = [f"vtrim{bit} trim{bit} 0 0" for bit in range(BITS)]

    runs = []
    for decision in DECISIONS:
        for code in MEASURED:
            levels = {**dac_levels(decision), **{f"trim{bit}": code >> bit & 1 for bit in range(BITS)}}
            lines = [f"alter @v{name}[dc] = {'$&vdddc' if level else '0'}" for name, level in levels.items()]
            lines += [
                f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                f"let re_{decision}_{code} = real(v(outp) - v(outn))",
                f"let im_{decision}_{code} = imag(v(outp) - v(outn))",
                f"print re_{decision}_{code} im_{decision}_{code}",
            ]
            runs.append("\n".join(lines))
    runs = "\n\n".join(runs)
    phases = "\n".join(sources)
    trims = "\n".join(trims)

    return f"""* trim array of Int1: DAC charge from REFP with the phase-2 switches held
.include "{header}"
.include "{netlist}"
.include "{ROOT / LEVEL}"

.csparam vdddc = {{vddd}}

* supply, references through 50 Ohm; the AC drive on REFP stands for its charge step
vdda vdda 0 {{vdd}}
vrefp refp_s 0 {REFP} ac 1
rrefp refp_s refp 50
vrefn refn_s 0 {REFN}
rrefn refn_s refn 50
xvcm refp refn vcmo vcmi vcmc 0 et_vcm

* bias, IB2 into a diode as Int2's input would take it
xbias vdda 0 ib1 ib2 et_bias
xib2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* input at zero through 5 kOhm a side
vin in_s 0 0.9
rinp in_s inp 5k
rinn in_s inn 5k

* phase 2 held
{phases}
{trims}

xint1 vdda 0 inp inn refp refn vcmi vcmo ib1 outp outn p1 p1b p1d p1db p2 p2b p2dp p2dpb p2dn p2dnb rst rstb
+ trim0 trim1 trim2 trim3 trim4 et_int1

* Int2 and the adder as the next stage
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1

* DC servos, open above a microhertz. The summing nodes float in phase 2, so the first sets them
* to VCMI and nulls the output difference. The second holds the SC CMFB node where the output
* common mode equals VCMO, which a clocked transient would otherwise have to settle.
bdiff diff 0 v = v(outp) - v(outn)
rdiff diff diffdc 1e9
cdiff diffdc 0 1
bsump sumps 0 v = v(vcmi) - 50 * v(diffdc)
bsumn sumns 0 v = v(vcmi) + 50 * v(diffdc)
rsump sumps xint1.sump 1e9
rsumn sumns xint1.sumn 1e9
bcm cm 0 v = 1.0 + 1000 * ((v(outp) + v(outn)) / 2 - v(vcmo))
rcm cm cmdc 1e9
ccm cmdc 0 1
rhold cmdc xint1.xota.ctl 1e8

* every analysis solves its operating point again, and with the servos' loops the direct Newton
* iteration from the junction start fails each time before gmin stepping solves it; going straight
* to gmin stepping gives the same transfers to 13 digits in 30% less time
.options noopiter

.control
set num_threads=1
set numdgt=15

* operating point, code 16 and decision high
alter @vtrim4[dc] = $&vdddc
alter @vp2dp[dc] = $&vdddc
alter @vp2dnb[dc] = $&vdddc
op
let out_cm_err = (v(outp) + v(outn)) / 2 - v(vcmo)
let out_diff = v(outp) - v(outn)
let sum_cm = (v(xint1.sump) + v(xint1.sumn)) / 2
let ctl = v(xint1.xota.ctl)
print out_cm_err out_diff sum_cm ctl

{runs}
.endc
.end
"""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(text):
    """{(decision, code): complex transfer} and the operating point, from the ngspice log."""
    values = {}
    for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", text):
        if name in values:
            raise RuntimeError(f"{name} printed twice")
        values[name] = float(value)

    transfers = {}
    for decision in DECISIONS:
        for code in MEASURED:
            keys = [f"re_{decision}_{code}", f"im_{decision}_{code}"]
            missing = [key for key in keys if key not in values]
            if missing:
                raise RuntimeError(f"no {', '.join(missing)} in the simulator output")
            transfers[decision, code] = complex(values[keys[0]], values[keys[1]])

    point = {}
    for key in ("out_cm_err", "out_diff", "sum_cm", "ctl"):
        if key not in values:
            raise RuntimeError(f"no {key} in the simulator output")
        point[key] = values[key]
    return transfers, point


def charges(transfers):
    """Charge of both decisions for each measured code, as differential output per volt.

    The two decisions move the output in opposite directions, so their difference adds them.
    """
    return {code: transfers["low", code] - transfers["high", code] for code in MEASURED}


def weights(charge):
    """(charge at code 0, weight of each bit): each bit takes charge away in anti-phase."""
    return charge[0], [charge[0] - charge[1 << bit] for bit in range(BITS)]


def code_charges(zero, bit_weights):
    """Charge at every code 0 to 31 of a linear array."""
    return np.array([zero - sum(weight for bit, weight in enumerate(bit_weights) if code >> bit & 1)
                     for code in range(1 << BITS)])


def gain_changes(charge):
    """Converter gain change of each code from code 16, in percent."""
    charge = np.asarray(charge)
    return (np.abs(charge[16] / charge) - 1) * 100


def figures(changes):
    """The four trim figures from the gain changes of codes 0 to 31, in percent."""
    changes = np.asarray(changes, dtype=float)
    if changes.shape != (1 << BITS,) or not np.all(np.isfinite(changes)):
        raise ValueError("need a finite gain change for each of the 32 codes")
    steps = np.diff(changes)
    return {
        "low_pct": changes[0],
        "high_pct": changes[-1],
        "step_max_pct": np.max(np.abs(steps)),
        "step_min_pct": np.min(steps),
    }


# a failed measure or a failed operating point voids the static run too
TROUBLE = ngspice.trouble("failed")


def simulate(folder, text):
    deck_path = folder / "trim.sp"
    return ngspice.run({deck_path: text}, TROUBLE)[deck_path]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = simulate(folder, deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    transfers, point = parse(text)

    if abs(point["out_cm_err"]) > SERVO_LIMIT or abs(point["out_diff"]) > SERVO_LIMIT:
        raise RuntimeError(f"servos left the outputs off: common mode {point['out_cm_err']:.4g} V from VCMO, "
                           f"difference {point['out_diff']:.4g} V")

    charge = charges(transfers)
    zero, bit_weights = weights(charge)
    every = code_charges(zero, bit_weights)
    lsb = abs(bit_weights[0])
    linearity = abs(every[31] - charge[31]) / lsb
    if linearity > LINEARITY_LIMIT:
        raise RuntimeError(f"code 31 lies {linearity:.3f} LSB off the sum of its bits")

    results = figures(gain_changes(every))
    reference = abs(charge[16])
    for bit, weight in enumerate(bit_weights):
        print(f"weight{bit}_pct = {abs(weight) / reference * 100:.6f}")
    print(f"unit_pct = {abs(every[0] - every[31]) / 31 / reference * 100:.6f}")
    print(f"linearity_lsb = {linearity:.6f}")
    print(f"ctl_v = {point['ctl']:.6f}")
    for name, value in results.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
