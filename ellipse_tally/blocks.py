"""Short transistor benches of the op-amps and the comparator, whose figures parameterise the model.

Every bench runs at the corner and sample of $SIGNOFF_HEADER and $SIGNOFF_NETLIST. On the drawn
core the netlist of Int1 is extracted, so the decks probe only its ports and the nets ctl and
vbref, which keep their names through extraction.

Sign conventions: e is the differential input (inp - inn) that an op-amp needs to hold its
differential output (outp - outn) at v1 (or v2). The comparator's offset is the differential input
(inp - inn) above which it decides D high.
"""

import argparse
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import ngspice

VCMI, VCMO = 0.5, 0.9
REFN = 0.45
OTA = "xota"

# a failed measure or operating point voids a run; the warnings of gmin and source stepping do not,
# since a later method may still find the point
TROUBLE = ngspice.trouble("failed!", "could not be simulated")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the servo must hold the output within this fraction of a sweep step of its target
SERVO_LIMIT = 0.1

# swings of v1 and v2 at the edge of the input range
INT1_LIMIT, INT2_LIMIT = 0.66, 0.34
# every point of a DC sweep costs a full operating point under signoff's ngspice settings (its
# HSPICE compatibility mode restarts each point with gmin stepping), so Int1 keeps 33 points
INT1_SWEEP = (-0.8, 0.8, 0.05)
INT2_SWEEP = (-0.4, 0.4, 0.0125)

# comparator search: bracket, steps and the resolution it must reach, in volts
SEARCH_RANGE = 0.05
SEARCH_STEPS = 13
RESOLUTION_LIMIT = 20e-6

NOISE_POINTS, NOISE_START, NOISE_STOP = 5, 10, 100e6
CAPACITANCE_FREQUENCY = 100e3

# the noise is fitted as white plus flicker up to this fraction of the unity-gain frequency, and
# the fit must follow the density within this fraction; the kit's flicker noise falls a little
# slower than 1/f
FIT_FRACTION = 0.1
FIT_TOLERANCE = 0.35


def cells_text(header, netlist):
    return f'.include "{header}"\n.include "{netlist}"\n'


def held(name, level):
    """A logic level from a source through 50 Ohm."""
    value = "{vddd}" if level else "0"
    return f"v{name} {name}_s 0 {value}\nr{name} {name}_s {name} 50\n"


def bias(used):
    """et_bias on its own supply; the current that the op-amp does not take flows into a diode, as
    the other op-amp's input would take it."""
    spare = "ib2" if used == "ib1" else "ib1"
    return f"""vbias vbias 0 {{vdd}}
vpd pd 0 0
vpdb pdb 0 {{vddd}}
xbias vbias 0 ib1 ib2 pd pdb et_bias
xdiode {spare} {spare} vbias vbias sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
"""


# capacitors of phase 2 as MIM sides in um: Ci from the output, Cs from the summing node to its held
# plate, the next stage's load, and the wire loads of et_int1 and et_int2
LOADS = {
    "int1": {"ci": 31.5, "cs": 22.2, "plate": REFN, "next": 12.1, "sum_wire": "10f", "out_wire": "50f"},
    "int2": {"ci": 22.2, "cs": 8.5, "plate": VCMO, "next": 11, "sum_wire": "8f", "out_wire": "25f"},
}


def static_copy(opamp):
    """The op-amp frozen in phase 2 under its integrator's load, inputs driven from node e.

    The summing nodes are replicas: the op-amp's inputs come from the bench, and the feedback
    capacitors see their own node, set to VCMI at DC through a large resistor.
    """
    load = LOADS[opamp]
    if opamp == "int1":
        phases = "".join(held(name, level) for name, level in
                         (("p1", 0), ("p1b", 1), ("p2", 1), ("p2b", 0), ("rst", 0), ("rstb", 1)))
        core = f"* phase 2 held, reset off\n{phases}{OTA} vdda 0 inp inn outp outn vcmo ib1 p1 p1b p2 p2b rst rstb pd pdb et_int1_ota\n"
        text = bias("ib1")
    else:
        core = f"{OTA} vdda 0 inp inn outp outn vcmo ib2 pd et_int2_ota\n"
        text = bias("ib2")
    mim = "sky130_fd_pr__cap_mim_m3_1"
    return f"""vdda vdda 0 {{vdd}}
{text}
{core}
* VCMO through the divider's output resistance and decoupling
vcmo_s vcmo_s 0 {VCMO}
rcmo vcmo_s vcmo 40k
xcmo vcmo 0 {mim} W=49.85 L=49.85 MF=1 m=1

* inputs about VCMI; the zero sources measure the input current
vcmi cmi 0 {VCMI}
binp inpd 0 v = {VCMI} + 0.5 * v(e)
binn innd 0 v = {VCMI} - 0.5 * v(e)
vip inpd inp 0
vin innd inn 0

* feedback and sampling capacitors on replicas of the summing nodes
vplate plate_s 0 {load['plate']}
rplate plate_s plate 50
vcip outn cip 0
xcip fbp cip {mim} W={load['ci']} L={load['ci']} MF=1 m=1
xcin fbn outp {mim} W={load['ci']} L={load['ci']} MF=1 m=1
xcsp fbp plate {mim} W={load['cs']} L={load['cs']} MF=1 m=1
xcsn fbn plate {mim} W={load['cs']} L={load['cs']} MF=1 m=1
rfbp fbp cmi 1e12 noisy=0
rfbn fbn cmi 1e12 noisy=0
cwsp fbp 0 {load['sum_wire']}
cwsn fbn 0 {load['sum_wire']}

* next stage and wires
xnextp outp 0 {mim} W={load['next']} L={load['next']} MF=1 m=1
xnextn outn 0 {mim} W={load['next']} L={load['next']} MF=1 m=1
cwop outp 0 {load['out_wire']}
cwon outn 0 {load['out_wire']}
"""


def cmfb_hold(opamp):
    """Int1's SC CMFB node: its continuous-time equivalent for the first operating point, then a
    source through a large resistor, set by the control block to the level found."""
    if opamp != "int1":
        return ""
    return ("* SC CMFB node: continuous-time equivalent, then held\n"
            + ngspice.cmfb_servo(OTA, "outp", "outn", "vcmo")
            + f"vhold hold 0 0\nrhold {OTA}.ctl hold 1e15 noisy=0\n")


def hold_control(opamp):
    """Control lines that find the settled SC CMFB level and hold it."""
    if opamp != "int1":
        return ""
    return f"""op
let ctl_settled = v({OTA}.ctl)
alter vhold dc = ctl_settled
alter rctl = 1e15
alter rhold = 1e8
print ctl_settled
"""


def servoed_copy(header, netlist, opamp):
    return f"""{cells_text(header, netlist)}
{static_copy(opamp)}
{cmfb_hold(opamp)}
* bench servo: sets the input difference e that holds the output difference near v(target); v(null)
* carries the op-amp's offset, so that the servo's own error is only v/A
vtarget target 0 0
vnull null 0 0
bservo e 0 v = v(target) + v(null) - v(outp) + v(outn)
"""


def swing_deck(header, netlist, opamp, sweep):
    start, stop, step = sweep
    return f"""* {opamp} op-amp: input difference against output difference
{servoed_copy(header, netlist, opamp)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
{hold_control(opamp)}
op
let e_null = v(inp) - v(inn)
alter vnull dc = e_null

* each half starts at zero output, since no operating point is found at the ends of the swing. The
* servo has unity gain: with more, the op-amp's input is resolved only to ngspice's voltage
* tolerance and the sweep stops converging. The output then misses its target by about v/A, so e
* is read on the grid by interpolation.
dc vtarget 0 {stop} {step}
let vout = v(outp) - v(outn)
let err = v(inp) - v(inn)
let outcm = (v(outp) + v(outn)) / 2
wrdata {opamp}_upper.dat vout err outcm
dc vtarget 0 {start} {-step}
let vout = v(outp) - v(outn)
let err = v(inp) - v(inn)
let outcm = (v(outp) + v(outn)) / 2
wrdata {opamp}_lower.dat vout err outcm
.endc
.end
"""


def read_table(text, names):
    """Columns of a wrdata table with a header line, checked for names, length and finite values."""
    lines = [line.split() for line in text.strip().splitlines()]
    if not lines or lines[0][1:] != list(names):
        raise RuntimeError(f"table header {lines[0] if lines else None} is not {names}")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise RuntimeError(f"garbled table: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise RuntimeError("garbled table")
    return {name: data[:, index + 1] for index, name in enumerate(names)} | {"scale": data[:, 0]}


SWING_COLUMNS = ("vout", "err", "outcm")


def join_halves(lower, upper):
    """One table in rising order from the sweeps down and up from zero, which share their first point."""
    for half in (lower, upper):
        if len(half["scale"]) < 2 or half["scale"][0] != 0:
            raise RuntimeError("a half sweep does not start at zero")
    if abs(lower["err"][0] - upper["err"][0]) > 1e-9:
        raise RuntimeError("the two half sweeps disagree at zero")
    return {name: np.concatenate([lower[name][:0:-1], upper[name]]) for name in upper}


def on_grid(grid, x, y):
    """y(x) at the grid points, straight lines between the points and beyond the ends."""
    inside = np.interp(grid, x, y)
    low, high = grid < x[0], grid > x[-1]
    inside[low] = y[0] + (grid[low] - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    inside[high] = y[-1] + (grid[high] - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return inside


def swing_figures(table, sweep, limit):
    """e(v) on the sweep's grid, the gain at zero output and the largest e within +-limit."""
    start, stop, step = sweep
    target = np.linspace(start, stop, int(round((stop - start) / step)) + 1)
    if len(table["scale"]) != len(target) or np.max(np.abs(table["scale"] - target)) > step * 1e-6:
        raise RuntimeError(f"the sweep gave {len(table['scale'])} of {len(target)} points")
    miss = np.max(np.abs(table["vout"] - target))
    if miss > SERVO_LIMIT * step:
        raise RuntimeError(f"the servo left the output {miss:.3g} V off its target")
    if np.any(np.diff(table["vout"]) <= 0):
        raise RuntimeError("the output does not rise with the target")
    vout = target
    err = on_grid(target, table["vout"], table["err"])
    zero = int(np.argmin(np.abs(target)))
    if abs(target[zero]) > step * 1e-6 or zero == 0 or zero == len(target) - 1:
        raise RuntimeError("the sweep has no inner point at zero output")

    # a central difference drops the even part of e(v), and the odd part's curvature is a
    # fraction (step / swing)^2 of the gain
    slope = (err[zero + 1] - err[zero - 1]) / (vout[zero + 1] - vout[zero - 1])
    if slope <= 0:
        raise RuntimeError(f"the op-amp's gain at zero has the wrong sign ({slope:.3g})")
    inside = np.abs(target) <= limit + step * 1e-6
    deviation = err[inside] - err[zero]
    worst = int(np.argmax(np.abs(deviation)))
    return {
        "v": vout,
        "e": err,
        "gain_vv": 1 / slope,
        "gain_db": 20 * np.log10(1 / slope),
        "e_zero_uv": err[zero] * 1e6,
        "e_worst_uv": abs(deviation[worst]) * 1e6,
        "e_worst_at_v": vout[inside][worst],
        "e_abs_max_uv": np.max(np.abs(err[inside])) * 1e6,
        "cm_dev_mv": np.max(np.abs(table["outcm"] - VCMO)) * 1e3,
    }


def swing(folder, header, netlist, opamp, sweep, limit):
    folder = Path(folder)
    path = folder / f"{opamp}_swing.sp"
    log = ngspice.run({path: swing_deck(header, netlist, opamp, sweep)}, TROUBLE)[path]
    halves = []
    for name in ("lower", "upper"):
        data = folder / f"{opamp}_{name}.dat"
        if not data.exists():
            raise RuntimeError(f"{data} was not written")
        halves.append(read_table(data.read_text(), SWING_COLUMNS))
    figures = swing_figures(join_halves(*halves), sweep, limit)
    if opamp == "int1":
        figures["ctl_settled"] = ngspice.value(log, "ctl_settled")
    return figures


def int1_swing(folder, header, netlist):
    """Int1's op-amp: e(v1) from -0.8 to +0.8 V, the gain at v1 = 0, the largest e within +-0.66 V."""
    return swing(folder, header, netlist, "int1", INT1_SWEEP, INT1_LIMIT)


def int2_gain(folder, header, netlist):
    """Int2's op-amp: e2(v2) from -0.4 to +0.4 V and the gain at v2 = 0."""
    figures = swing(folder, header, netlist, "int2", INT2_SWEEP, INT2_LIMIT)
    figures["v2"], figures["e2"] = figures.pop("v"), figures.pop("e")
    return figures


def offset_deck(header, netlist, opamp):
    """The input that holds the op-amp's output difference at zero: one operating point with the
    servo of the swing deck, then a second with its null set to the first's input."""
    return f"""* {opamp} op-amp: input offset at zero output
{servoed_copy(header, netlist, opamp)}
.control
set num_threads=1
{hold_control(opamp)}
op
let e_null = v(inp) - v(inn)
alter vnull dc = e_null
op
let e_zero = v(inp) - v(inn)
let v_zero = v(outp) - v(outn)
print e_zero v_zero
.endc
.end
"""


# the second operating point leaves the output at e / A; beyond this it is no longer near zero
OFFSET_OUTPUT_LIMIT = 1e-3


def int2_offset(folder, header, netlist):
    """Int2's op-amp offset: the input difference (inp - inn) that holds its output difference at
    zero, as e at zero output in int2_gain's sweep, from two operating points only."""
    path = Path(folder) / "int2_offset.sp"
    log = ngspice.run({path: offset_deck(header, netlist, "int2")}, TROUBLE)[path]
    offset, output = ngspice.value(log, "e_zero"), ngspice.value(log, "v_zero")
    if abs(output) > OFFSET_OUTPUT_LIMIT:
        raise RuntimeError(f"Int2's output stayed at {output:.3g} V, not near zero")
    return {"e_zero_uv": offset * 1e6, "v_zero_uv": output * 1e6}


MIM = "sky130_fd_pr__cap_mim_m3_1"
# two square MIMs, sides in um, from which the corner's capacitance per area and edge growth follow
MIM_SIDES = (10.0, 40.0)
MIM_FREQUENCY = 1e6


def mim_deck(header):
    lines = "".join(f"v{index} top{index} 0 dc 0 ac 1\nxc{index} top{index} 0 {MIM} W={side} L={side} MF=1 m=1\n"
                    for index, side in enumerate(MIM_SIDES))
    reads = "".join(f"let c{index} = -imag(i(v{index})) / (2 * pi * {MIM_FREQUENCY:g})\n"
                    f"print c{index}\n" for index in range(len(MIM_SIDES)))
    return f"""* the corner's MIM capacitance from two squares
.include "{header}"
{lines}
.control
set num_threads=1
set numdgt=12
ac lin 1 {MIM_FREQUENCY:g} {MIM_FREQUENCY:g}
{reads}.endc
.end
"""


def mim_fit(capacitances, sides=MIM_SIDES):
    """(capacitance per um^2, growth of W and L in um) from the capacitances of the squares."""
    capacitances = np.asarray(capacitances, float)
    if capacitances.shape != (len(sides),) or not np.all(np.isfinite(capacitances)) or np.any(capacitances <= 0):
        raise RuntimeError(f"the MIM deck gave capacitances {capacitances}")
    roots = np.sqrt(capacitances)
    scale = (roots[1] - roots[0]) / (sides[1] - sides[0])
    if scale <= 0:
        raise RuntimeError("the larger MIM square came out no larger")
    return float(scale ** 2), float(roots[0] / scale - sides[0])


def mim_constants(folder, header):
    """The corner's MIM as caps.mim_constants gives the nominal one: C = per_area (side + growth)^2."""
    path = Path(folder) / "mim.sp"
    log = ngspice.run({path: mim_deck(header)}, TROUBLE)[path]
    return mim_fit([ngspice.value(log, f"c{index}") for index in range(len(MIM_SIDES))])


def noise_deck(header, netlist, opamp):
    return f"""* {opamp} op-amp: noise and loop figures in phase 2
{cells_text(header, netlist)}
{static_copy(opamp)}
{cmfb_hold(opamp)}
* differential drive, with a bench servo that nulls the output difference at DC only
vdm dm 0 dc 0 ac 1
bsrv srvin 0 v = v(outp) - v(outn)
rsrv srvin srv 1e9 noisy=0
csrv srv 0 1
bdrive e 0 v = v(dm) - v(srv)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
{hold_control(opamp)}
op
let out_diff = v(outp) - v(outn)
let out_cm = (v(outp) + v(outn)) / 2
print out_diff out_cm

* open-loop gain, input and feedback capacitances, and the replica's feedback factor
ac dec 20 10 1g
let vo = v(outp) - v(outn)
let adb = db(vo)
let omega = 2 * pi * frequency
let cin = imag(i(vip) / v(inp)) / omega
let ci = imag(i(vcip) / (v(cip) - v(fbp))) / omega
let divider = real((v(fbp) - v(fbn)) / (v(outn) - v(outp)))
meas ac gain_db find adb at=10
meas ac f_unity when adb=0 fall=1
meas ac cin_f find cin at={CAPACITANCE_FREQUENCY:g}
meas ac ci_f find ci at={CAPACITANCE_FREQUENCY:g}
meas ac divider_f find divider at={CAPACITANCE_FREQUENCY:g}
print gain_db f_unity cin_f ci_f divider_f

* the summary lists each device's share, which shows that the poly resistors are noisy
noise v(outp, outn) vdm dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1
print all
setplot previous
wrdata {opamp}_noise.dat inoise_spectrum
.endc
.end
"""


def fit_noise(frequency, density, top):
    """White density and flicker coefficient of density^2 = white^2 + K/f, fitted up to top.

    The fit weighs every point by its own size, so the white floor and the flicker region count
    alike, and returns the largest relative error of the fitted density.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    used = frequency <= top
    if np.count_nonzero(used) < 4:
        raise RuntimeError(f"fewer than 4 noise points below {top:.3g} Hz")
    power = density[used] ** 2
    rows = np.column_stack([np.ones(np.count_nonzero(used)), 1 / frequency[used]]) / power[:, None]
    (white_power, flicker), *_ = np.linalg.lstsq(rows, np.ones(len(power)), rcond=None)
    if white_power <= 0 or flicker < 0:
        raise RuntimeError(f"the noise does not fit white plus flicker ({white_power:.3g}, {flicker:.3g})")
    fitted = np.sqrt(white_power + flicker / frequency[used])
    misfit = float(np.max(np.abs(fitted / density[used] - 1)))
    return float(np.sqrt(white_power)), float(flicker), misfit


def poly_noise(log):
    """Integrated output noise of every poly resistor body, from the noise summary."""
    found = re.findall(rf"(?m)^onoise_total\S*?([^\s_]*rbody)\S*?_thermal\s*=\s*({NUMBER})\s*$", log)
    return {name: float(value) for name, value in found}


def noise_figures(log, spectrum):
    values = {name: ngspice.value(log, name) for name in
              ("gain_db", "f_unity", "cin_f", "ci_f", "divider_f", "out_diff", "out_cm")}
    # the unity-gain servo leaves the output at minus the op-amp's offset, a few millivolts
    if abs(values["out_diff"]) > 0.02:
        raise RuntimeError(f"the servo left the output difference at {values['out_diff']:.3g} V")
    for name in ("f_unity", "cin_f", "ci_f", "divider_f"):
        if not values[name] > 0:
            raise RuntimeError(f"{name} = {values[name]:.3g} is not positive")
    if values["divider_f"] >= 1:
        raise RuntimeError(f"a capacitive divider of {values['divider_f']:.3g}")

    frequency, density = spectrum["scale"], spectrum["inoise_spectrum"]
    expected = NOISE_POINTS * int(round(np.log10(NOISE_STOP / NOISE_START))) + 1
    if len(frequency) != expected or not np.allclose(frequency[[0, -1]], [NOISE_START, NOISE_STOP], rtol=1e-6):
        raise RuntimeError(f"the noise spectrum has {len(frequency)} points from {frequency[0]:.3g} Hz")
    if np.any(density <= 0):
        raise RuntimeError("a noise density that is not positive")

    polys = poly_noise(log)
    if not polys or max(polys.values()) <= 0:
        raise RuntimeError(f"the poly resistors make no noise: {polys}")

    white, flicker, misfit = fit_noise(frequency, density, FIT_FRACTION * values["f_unity"])
    if misfit > FIT_TOLERANCE:
        raise RuntimeError(f"white plus flicker misses the noise density by {misfit:.0%}")

    # the op-amp's own input capacitance adds to the summing node's
    beta = 1 / (1 / values["divider_f"] + values["cin_f"] / values["ci_f"])
    return {
        "frequency": frequency,
        "density": density,
        "white_nv": white * 1e9,
        "flicker_v2": flicker,
        "flicker_corner_hz": flicker / white**2,
        "fit_misfit": misfit,
        "f_unity_hz": values["f_unity"],
        "gain_db": values["gain_db"],
        "beta": beta,
        "ci_pf": values["ci_f"] * 1e12,
        "cin_pf": values["cin_f"] * 1e12,
        "poly_noise_v": sum(polys.values()),
    }


def opamp_noise(folder, header, netlist):
    """.noise of Int1's and Int2's op-amps in phase 2, with each one's unity-gain frequency and
    feedback factor; {"int1": figures, "int2": figures}."""
    folder = Path(folder)
    paths = {opamp: folder / f"{opamp}_noise.sp" for opamp in ("int1", "int2")}
    logs = ngspice.run({path: noise_deck(header, netlist, opamp) for opamp, path in paths.items()}, TROUBLE)
    figures = {}
    for opamp, path in paths.items():
        data = folder / f"{opamp}_noise.dat"
        if not data.exists():
            raise RuntimeError(f"{data} was not written")
        spectrum = read_table(data.read_text(), ("inoise_spectrum",))
        figures[opamp] = noise_figures(logs[path], spectrum)
    return figures


# each trial is a short transient with two LATCH windows: the first decides the input vfirst, which
# leaves D in a known state, and the second decides the trial's input
BEFORE = {"low": -0.2, "high": 0.2}
TRIAL_STOP = 0.7e-6
TRIAL_READ = 0.68e-6
TOLERANCES = "reltol=1e-6 vntol=1e-9 abstol=1e-15"


def trial_lines(vin):
    return f"""alter vtrial dc = {vin}
tran 1n {TRIAL_STOP:g} 0 5n
meas tran trial_d find v(d) at={TRIAL_READ:g}
meas tran trial_db find v(db) at={TRIAL_READ:g}
let trial_vin = {vin}
print trial_before trial_vin trial_d trial_db
"""


def comparator_deck(header, netlist):
    searches = []
    for before in BEFORE.values():
        searches.append(f"""alter vfirst dc = {before}
let trial_before = {before}
let lo = {-SEARCH_RANGE}
let hi = {SEARCH_RANGE}
let step = 0
while step lt {SEARCH_STEPS}
let mid = (lo + hi) / 2
{trial_lines("mid")}if trial_d gt half
let hi = mid
else
let lo = mid
end
destroy all
let step = step + 1
end
""")
    searches = "\n".join(searches)
    return f"""* comparator threshold, by successive trials from either previous decision
{cells_text(header, netlist)}
.csparam half = {{vdd / 2}}

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}

* LATCH from a source with 2 ns edges, its windows as long as the clock generator's at tt; the
* threshold does not depend on the window once a decision of 10 uV completes within it
vlatch latch_s 0 pulse(0 {{vddd}} 0.1u 2n 2n 4.4n 0.5u)
rlatch latch_s latch 50
xcomp vdda 0 cp cn latch d db et_comp

* D and DB drive the clock generator's DAC gates, idle in phase 1
vnbd nbd 0 0
xdp nbd d 0 0 vddd vddd p2dp sky130_fd_sc_hd__and2_2
xdpb nbd d 0 0 vddd vddd p2dpb sky130_fd_sc_hd__nand2_2
xdn nbd db 0 0 vddd vddd p2dn sky130_fd_sc_hd__and2_2
xdnb nbd db 0 0 vddd vddd p2dnb sky130_fd_sc_hd__nand2_2

* wire loads of et_adc
clatch latch 0 10f
cd d 0 10f
cdb db 0 10f
cyp cp 0 10f
cyn cn 0 10f

* inputs at the adder's reset level through its source impedance, with the adder's own 310 fF a
* side; the first window sees vfirst, which is gone long before the second
vcm cm 0 0.55
vfirst first 0 0
vgate gate 0 pwl(0 1 0.3u 1 0.302u 0)
vtrial trial 0 0
bcp cps 0 v = v(cm) + 0.5 * (v(first) * v(gate) + v(trial))
bcn cns 0 v = v(cm) - 0.5 * (v(first) * v(gate) + v(trial))
rcp cps cp 20k
rcn cns cn 20k
xccp cp 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3 MF=1 m=1
xccn cn 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3 MF=1 m=1

* tens of microvolts must be resolved: the default tolerances leave about 0.2 mV of imbalance
.options {TOLERANCES}

.control
set num_threads=1
set numdgt=12
save v(d) v(db)
{searches}
.endc
.end
"""


# print names its vectors by their plots (const.trial_before, tran3.trial_vin)
TRIAL = re.compile(rf"(?m)^(?:\w+\.)?trial_before = ({NUMBER})\s*\n(?:\w+\.)?trial_vin = ({NUMBER})\s*\n"
                   rf"(?:\w+\.)?trial_d = ({NUMBER})\s*\n(?:\w+\.)?trial_db = ({NUMBER})\s*$")


def parse_trials(log):
    """{previous state: [(input, decision), ...]} in the order run; D and DB must be complementary."""
    trials = {name: [] for name in BEFORE}
    states = {value: name for name, value in BEFORE.items()}
    for before, vin, d, db in TRIAL.findall(log):
        before, vin, d, db = (float(value) for value in (before, vin, d, db))
        if before not in states:
            raise RuntimeError(f"a trial after an unknown state {before}")
        supply = d + db
        if supply <= 0 or min(d, db) > 0.2 * supply or max(d, db) < 0.8 * supply:
            raise RuntimeError(f"no clear decision at {vin:.6g} V: D {d:.3g} V, DB {db:.3g} V")
        trials[states[before]].append((vin, int(d > db)))
    expected = SEARCH_STEPS
    for name, found in trials.items():
        if len(found) != expected:
            raise RuntimeError(f"{len(found)} of {expected} trials after a {name} decision")
    return trials


def threshold(trials):
    """(threshold, bracket width) from inputs and decisions: D is high above the threshold."""
    lows = [vin for vin, decision in trials if not decision]
    highs = [vin for vin, decision in trials if decision]
    if not lows or not highs:
        raise RuntimeError("the trials do not bracket the threshold")
    below, above = max(lows), min(highs)
    if below >= above:
        raise RuntimeError(f"D low at {below:.6g} V but high at {above:.6g} V")
    return (below + above) / 2, above - below


def comparator_figures(trials):
    """Offsets after each previous decision, their mean, and their difference (after high minus
    after low) as the hysteresis."""
    found = {name: threshold(found) for name, found in trials.items()}
    resolution = max(width for _, width in found.values())
    if resolution > RESOLUTION_LIMIT:
        raise RuntimeError(f"the search ended {resolution * 1e6:.3g} uV wide")
    low, high = found["low"][0], found["high"][0]
    return {
        "offset_uv": (low + high) / 2 * 1e6,
        "offset_after_low_uv": low * 1e6,
        "offset_after_high_uv": high * 1e6,
        "hysteresis_uv": (high - low) * 1e6,
        "resolution_uv": resolution * 1e6,
    }


def comparator_offset(folder, header, netlist):
    """et_comp's input-referred offset: the differential input (inp - inn) above which D is high,
    as the mean of the thresholds found after a low and after a high decision."""
    path = Path(folder) / "comparator.sp"
    log = ngspice.run({path: comparator_deck(header, netlist)}, TROUBLE)[path]
    return comparator_figures(parse_trials(log))


BENCHES = {
    "int1_swing": int1_swing,
    "int2_gain": int2_gain,
    "int2_offset": int2_offset,
    "comparator_offset": comparator_offset,
    "opamp_noise": opamp_noise,
}


def scalars(figures, prefix=""):
    for name, value in figures.items():
        if isinstance(value, dict):
            yield from scalars(value, f"{prefix}{name}_")
        elif np.ndim(value) == 0:
            yield prefix + name, float(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches once and print their scalar figures.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("--bench", choices=list(BENCHES), action="append", help="default: every bench")
    arguments = parser.parse_args(argv)
    for name in arguments.bench or BENCHES:
        folder = arguments.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        start, cpu = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
        figures = BENCHES[name](folder, arguments.header, arguments.netlist)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        for figure, value in scalars(figures, f"{name}."):
            print(f"{figure} = {value:.6g}")
        print(f"{name}.wall_s = {time.time() - start:.3g}")
        print(f"{name}.cpu_s = {used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
