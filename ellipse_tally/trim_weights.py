"""Trim span and steps of Int1's DAC-capacitor array, and the gain error before and after trim,
from static charge measurements.

Int1 is held in phase 2 with its loop closed around Ci, and REFP carries a small AC drive. The
differential output then measures the charge that each side's DAC capacitors take from REFP,
which is the charge of a decision. The array is linear, so codes 0, 1, 2, 4, 8 and 16 under
both decisions give every code; code 31 checks that.

The converter gain is 1/(1 + t), where 1 + t is the DAC charge of both decisions together against
its value at zero trim, so the gain change of a code from code 16 is Q(16) / Q(code) - 1.

The gain before trim comes from two more held states. In the first, each Cs has its bottom plate
on its input (P1D on) and its top plate on the summing node (P2 on), with P1 and every DAC switch
off, and the differential input carries the AC drive. In the second the drive stays on the input
while the bottom plates sit on the references (P1D off, decision high), which leaves only the
input nets' own coupling into the summing nodes and the bridge node. In a conversion the input is
static, so that coupling moves no charge, and it is taken out of the first state's transfer. A
decision step moves v1 by c1 (u - d Vr), so the input's output per volt against half the
difference of the two decisions' output per volt of REFP is the gain, 1 for an ideal array. It is
scaled by the sources' REFP - REFN over the pins' from the operating point. This static gain holds
the capacitor ratios, the trim array at code 16 and the references' DC drop. It leaves out charge
injection and settling, which the charge-transfer bench measures separately. The references have
no decoupling, and each phase 2 settles within nanoseconds of the DAC step, so their switching
current leaves no drop at the end of the phase.

The die is trimmed at 1.8 V and 27 C: the same circuit, with its process, resistor and capacitor
corners and its seed, set to those conditions after the corner's runs, in the same ngspice run. The trim procedure
runs on the model with that condition's gain and the DAC charge of codes 16 and 0, the two codes it
converts at, and picks the code. The gain error with that code is the model's analog gain with the
corner's gain and trim weights. The same die is trimmed again with REFP - REFN at the sources
moved by each of SPAN_ERRORS, as a board's reference tolerance moves it, and judged the same way.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import model, ngspice, parameters, trim

ROOT = Path(__file__).resolve().parent.parent
LEVEL = "spice/et_int1.spice"
REFP, REFN = 1.35, 0.45
# bridge-node leakage at 70 C reads below 1 kHz and Int1's roll-off above 100 kHz; in between the
# weights agree within 1e-5 of their value
FREQUENCY = 10e3
MEASURED = (0, 1, 2, 4, 8, 16, 31)
# the trim procedure converts at codes 16 and 0, so the trim condition measures only those
TRIM_CODES = (0, 16)
SPAN_ERRORS = (-0.0075, -0.004, 0.004, 0.0075)
TRIM_SUPPLY, TRIM_TEMPERATURE = 1.8, 27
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


# the input's drive with the bottom plates on the references, decision high
COUPLING = {"p1d": 0, "p1db": 1, **dac_levels("high")}


def input_run():
    """The input on the bottom plates, the top plates on the summing nodes, code 16."""
    levels = {"p1d": 1, "p1db": 0, "p2dp": 0, "p2dpb": 1, "p2dn": 0, "p2dnb": 1,
              **{f"trim{bit}": 16 >> bit & 1 for bit in range(BITS)}}
    lines = [f"alter @v{name}[dc] = {'$&vdddc' if level else '0'}" for name, level in levels.items()]
    return "\n".join(lines + [
        "alter @vrefp[acmag] = 0",
        "alter @vinp[acmag] = 0.5",
        "alter @vinn[acmag] = 0.5",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let re_input = real(v(outp) - v(outn))",
        "let im_input = imag(v(outp) - v(outn))",
        "print re_input im_input",
        "",
        *[f"alter @v{name}[dc] = {'$&vdddc' if level else '0'}" for name, level in COUPLING.items()],
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let re_coupling = real(v(outp) - v(outn))",
        "let im_coupling = imag(v(outp) - v(outn))",
        "print re_coupling im_coupling",
    ])


def code_runs(codes):
    runs = []
    for decision in DECISIONS:
        for code in codes:
            levels = {**dac_levels(decision), **{f"trim{bit}": code >> bit & 1 for bit in range(BITS)}}
            lines = [f"alter @v{name}[dc] = {'$&vdddc' if level else '0'}" for name, level in levels.items()]
            lines += [
                f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                f"let re_{decision}_{code} = real(v(outp) - v(outn))",
                f"let im_{decision}_{code} = imag(v(outp) - v(outn))",
                f"print re_{decision}_{code} im_{decision}_{code}",
            ]
            runs.append("\n".join(lines))
    runs.append(input_run())
    return "\n\n".join(runs)


def operating_point():
    """The operating point at code 16 and decision high, printed for the servo check."""
    return """alter @vtrim4[dc] = $&vdddc
alter @vp2dp[dc] = $&vdddc
alter @vp2dnb[dc] = $&vdddc
op
let out_cm_err = (v(outp) + v(outn)) / 2 - v(vcmo)
let out_diff = v(outp) - v(outn)
let sum_cm = (v(xint1.sump) + v(xint1.sumn)) / 2
let ctl = v(xint1.xota.ctl)
let ref_pins = v(refp) - v(refn)
print out_cm_err out_diff sum_cm ctl ref_pins
"""


SWITCHES = [*PHASES, "p2dp", "p2dpb", "p2dn", "p2dnb"]
CONDITION_MARK = "trim condition runs"


def condition_runs():
    """The same die at 1.8 V and 27 C: every source on the supply set to it, every other level and
    drive back to the deck's own, then the runs at the trim procedure's two codes.

    A run in ngspice of its own costs the deck's setup again (2 s with a mismatch sample), and
    with the same seed and instances the draws are the same, so its transfers come out the same
    to the last digit printed.
    """
    supply = f"{TRIM_SUPPLY:g}"
    lines = [f"echo {CONDITION_MARK}", f"option temp={TRIM_TEMPERATURE:g}", f"alter vdda dc = {supply}",
             f"alter vpdb dc = {supply}", f"let vdddc = {supply}"]
    lines += [f"alter @v{name}[dc] = {'$&vdddc' if PHASES.get(name, 0) else '0'}" for name in SWITCHES]
    lines += [f"alter @vtrim{bit}[dc] = 0" for bit in range(BITS)]
    lines += ["alter @vrefp[acmag] = 1", "alter @vinp[acmag] = 0", "alter @vinn[acmag] = 0"]
    return "\n".join(lines) + "\n\n" + operating_point() + "\n" + code_runs(TRIM_CODES)


def deck(header, netlist, codes=MEASURED, condition=False):
    """The runs at the corner, and with condition those at the trim condition after them."""
    sources = []
    for name in SWITCHES:
        sources.append(f"v{name} {name}_s 0 {{vddd * {PHASES.get(name, 0)}}}")
        sources.append(f"r{name} {name}_s {name} 50")
    trims = [f"vtrim{bit} trim{bit} 0 0" for bit in range(BITS)]
    runs = code_runs(codes)
    if condition:
        runs += "\n\n" + condition_runs()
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
vpd pd 0 0
vpdb pdb 0 {{vddd}}
xbias vdda 0 ib1 ib2 pd pdb et_bias
xib2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* input at zero through 5 kOhm a side, its AC drive differential and off until the input run
vinp inp_s 0 0.9 ac 0
rinp inp_s inp 5k
vinn inn_s 0 0.9 ac 0 180
rinn inn_s inn 5k

* phase 2 held
{phases}
{trims}

xint1 vdda 0 inp inn refp refn vcmi vcmo ib1 outp outn p1 p1b p1d p1db p2 p2b p2dp p2dpb p2dn p2dnb rst rstb
+ pd pdb trim0 trim1 trim2 trim3 trim4 et_int1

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
* to gmin stepping gives the same transfers to 13 digits in 30% less time; KLU gives them to 12
* digits in another 18% less
.options noopiter klu

.control
set num_threads=1
set numdgt=15

* operating point, code 16 and decision high
{operating_point()}
{runs}
.endc
.end
"""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(text, codes=MEASURED):
    """{(decision, code) or "input": complex transfer} and the operating point, from the ngspice log."""
    values = {}
    for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", text):
        if name in values:
            raise RuntimeError(f"{name} printed twice")
        values[name] = float(value)

    def pair(name):
        keys = [f"re_{name}", f"im_{name}"]
        missing = [key for key in keys if key not in values]
        if missing:
            raise RuntimeError(f"no {', '.join(missing)} in the simulator output")
        return complex(values[keys[0]], values[keys[1]])

    transfers = {(decision, code): pair(f"{decision}_{code}") for decision in DECISIONS for code in codes}
    transfers["input"] = pair("input")
    transfers["coupling"] = pair("coupling")

    point = {}
    for key in ("out_cm_err", "out_diff", "sum_cm", "ctl", "ref_pins"):
        if key not in values:
            raise RuntimeError(f"no {key} in the simulator output")
        point[key] = values[key]
    return transfers, point


def decision_charge(transfers):
    return (transfers["high", 16] - transfers["low", 16]) / 2


def input_coupling(transfers):
    """The input nets' coupling against a decision's charge; no charge of the conversion."""
    return (transfers["coupling"] / decision_charge(transfers)).real


def static_gain(transfers, point):
    """Converter gain at code 16 before trim: the input's charge, less its nets' coupling, against a
    decision's, at the pins' REFP - REFN."""
    ratio = ((transfers["input"] - transfers["coupling"]) / decision_charge(transfers)).real
    if not ratio > 0:
        raise RuntimeError(f"the input moves the output against the DAC's charge (ratio {ratio:.4g})")
    if not point["ref_pins"] > 0:
        raise RuntimeError(f"REFP - REFN at the pins reads {point['ref_pins']:.4g} V")
    return ratio * (REFP - REFN) / point["ref_pins"]


def charges(transfers, codes=MEASURED):
    """Charge of both decisions for each measured code, as differential output per volt.

    The two decisions move the output in opposite directions, so their difference adds them.
    """
    return {code: transfers["low", code] - transfers["high", code] for code in codes}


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


def model_weights(charge, bit_weights):
    """Bit weights against code 16's DAC charge, as the model takes them."""
    return tuple(float((weight / charge[16]).real) for weight in bit_weights)


def model_errors(gain, trim_weights, sampling, reference_error=0.0):
    return parameters.errors(sampling, static={"gain": gain - 1, "trim_weights": trim_weights,
                                               "reference_error": reference_error})


def end_weights(charge):
    """Bit weights of a uniform array with the measured DAC charge of codes 0 and 16.

    They give the true charge of exactly those two codes, the only ones the trim procedure
    converts at; the chosen code is judged with the corner's own weights.
    """
    return model.nominal_weights((abs(charge[0] / charge[16]) - 1) / 16)


def trimmed_error(k, condition, corner, reference_error=0.0):
    """(code, gain error after trim in %FS) of a die whose references err by reference_error."""
    chosen = trim.trim(trim.model_part(k, condition(reference_error)), k)
    if not chosen.in_span:
        raise RuntimeError(f"the die with a reference error of {reference_error * 100:+.2f}% needs trim code "
                           f"{chosen.needed}, outside 0 to {trim.CODES - 1}")
    return chosen, abs(model.gain(trim.OSR, k, corner(reference_error), chosen.code) - 1) * 100


CONDITION = {
    "temperature": (r"(?m)^\.temp\s+\S+[ \t]*$", f".temp {TRIM_TEMPERATURE:g}"),
    "vdd": (r"(?m)^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={TRIM_SUPPLY:g}"),
    "vddd": (r"(?m)^\.param\s+vddd\s*=\s*\S+[ \t]*$", f".param vddd={TRIM_SUPPLY:g}"),
}


def trim_condition(header):
    """The corner's header at 1.8 V and 27 C, with its process, resistor and capacitor corners and seed."""
    for name, (pattern, line) in CONDITION.items():
        header, count = re.subn(pattern, line, header)
        if count != 1:
            raise RuntimeError(f"the header sets {name} {count} times, not once")
    return header


# a failed measure or a failed operating point voids the static run too
TROUBLE = ngspice.trouble("failed")


def simulate(folder, header, netlist):
    """Parsed logs at the corner and at the trim condition, which at the typical corner are one."""
    original = Path(header).read_text()
    condition = trim_condition(original) != original
    path = folder / "trim.sp"
    log = ngspice.run({path: deck(header, netlist, condition=condition)}, TROUBLE)[path]
    if not condition:
        corner = parse(log)
        return corner, corner
    parts = re.split(rf"(?m)^{CONDITION_MARK}\s*$", log)
    if len(parts) != 2:
        raise RuntimeError(f"the log holds {len(parts) - 1} starts of the trim condition's runs, not one")
    return parse(parts[0]), parse(parts[1], TRIM_CODES)


def check_servos(point):
    if abs(point["out_cm_err"]) > SERVO_LIMIT or abs(point["out_diff"]) > SERVO_LIMIT:
        raise RuntimeError(f"servos left the outputs off: common mode {point['out_cm_err']:.4g} V from VCMO, "
                           f"difference {point['out_diff']:.4g} V")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (transfers, point), condition = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    check_servos(point)
    check_servos(condition[1])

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

    # gain before and after one trim at 1.8 V and 27 C
    k, _, sampling = parameters.design()
    corner_gain = static_gain(transfers, point)
    condition_gain = static_gain(*condition)
    corner_weights = model_weights(charge, bit_weights)
    condition_weights = end_weights(charges(condition[0], TRIM_CODES))
    ref_drop = (REFP - REFN) / point["ref_pins"] - 1
    print(f"gain_static_pct = {(corner_gain - 1) * 100:.6f}")
    print(f"gain_err_pct = {abs(corner_gain - 1) * 100:.6f}")
    print(f"ref_drop_uv = {((REFP - REFN) - point['ref_pins']) * 1e6:.3f}")
    print(f"ref_drop_pct = {ref_drop * 100:.6f}")
    print(f"array_pct = {((corner_gain - 1) - ref_drop) * 100:.6f}")
    print(f"input_coupling_pct = {input_coupling(transfers) * 100:.6f}")
    print(f"trim_gain_static_pct = {(condition_gain - 1) * 100:.6f}")
    print(f"pre_err_pct_fs = {abs(model.gain(trim.OSR, k, model_errors(corner_gain, corner_weights, sampling)) - 1) * 100:.6f}")

    def condition_errors(reference_error):
        return model_errors(condition_gain, condition_weights, sampling, reference_error)

    def corner_errors(reference_error):
        return model_errors(corner_gain, corner_weights, sampling, reference_error)

    chosen, error = trimmed_error(k, condition_errors, corner_errors)
    print(f"trim_gain_err_pct = {chosen.gain_error_pct:.6f}")
    print(f"trim_step_pct = {chosen.step * 100:.6f}")
    print(f"trim_code = {chosen.code}")
    print(f"post_err_pct_fs = {error:.6f}")

    # the same die behind references that err, trimmed and judged the same way
    span = []
    for reference_error in SPAN_ERRORS:
        chosen, error = trimmed_error(k, condition_errors, corner_errors, reference_error)
        name = f"{'m' if reference_error < 0 else 'p'}{abs(reference_error) * 1e4:03.0f}"
        print(f"span_{name}_code = {chosen.code}")
        print(f"span_{name}_pre_pct_fs = {abs(model.gain(trim.OSR, k, corner_errors(reference_error)) - 1) * 100:.6f}")
        print(f"span_{name}_err_pct_fs = {error:.6f}")
        span.append(error)
    print(f"span_err_pct_fs = {max(span):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
