"""Wake time and power-down current of et_adc, from the waveforms that benches/wake.sp writes.

Every line is read once a cycle, 20 ns before each CLK rise, so that the clocked lines are always
seen at the same point of their cycle. A line's running value is its reading in the last cycle
before PD first rises. It is within 1% when its reading differs from the running value by at most
1% of that value, each line taken against the rail that its devices' sources sit on: a PMOS gate
line and the SC CMFB node as their drop below VDDA, every other line as its voltage above VSS.
The wake time is the time from a fall of PD until every line is within 1% at every later reading
before PD rises again or the run ends, interpolated between the two readings around the last one
outside. A wake that has not settled by the end of its window is printed as the window's length.
"""

import os
import sys
from pathlib import Path

import numpy as np

BAND = 0.01
BEFORE_RISE = 20e-9
SHORT_SLEEP_CYCLES = 3
LONG_SLEEP = 50e-6

# name: (nodes averaged, rail)
LINES = {
    "IB1": (("xadc.ib1",), "vdda"),
    "IB2": (("xadc.ib2",), "vdda"),
    "Int1 vbn": (("xadc.xint1.xota.vbn",), "vss"),
    "Int1 vcn": (("xadc.xint1.xota.vcn",), "vss"),
    "Int1 vcp": (("xadc.xint1.xota.vcp",), "vdda"),
    "Int1 vref1": (("xadc.xint1.xota.vref1",), "vss"),
    "Int1 vbref": (("xadc.xint1.xota.vbref",), "vdda"),
    "Int1 ncm": (("xadc.xint1.xota.ncm",), "vss"),
    "Int1 first-stage common mode": (("xadc.xint1.xota.g2p", "xadc.xint1.xota.g2n"), "vss"),
    "Int1 ctl": (("xadc.xint1.xota.ctl",), "vdda"),
    "Int1 output common mode": (("xadc.v1p", "xadc.v1n"), "vss"),
    "Int2 vbpc": (("xadc.xint2.xota.vbpc",), "vdda"),
    "Int2 vx": (("xadc.xint2.xota.vx",), "vss"),
    "Int2 vbn": (("xadc.xint2.xota.vbn",), "vss"),
    "Int2 vbnc": (("xadc.xint2.xota.vbnc",), "vss"),
    "Int2 output common mode": (("xadc.v2p", "xadc.v2n"), "vss"),
    "VCMO": (("xadc.vcmo",), "vss"),
    "VCMI": (("xadc.vcmi",), "vss"),
}

# pin: the source whose current feeds it
PINS = {"vdda": "vdda", "vddd": "vddd", "refp": "vrefp", "refn": "vrefn"}


def read(path):
    """{column name: values} from an ngspice wrdata file with vector names and one time scale."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no waveform file {path}")
    with path.open() as stream:
        names = stream.readline().split()
        data = np.loadtxt(stream, ndmin=2)
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise RuntimeError(f"{path} holds no waveform table")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise RuntimeError(f"{path} has a garbled time scale or values")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise RuntimeError(f"the waveforms lack {name}")
    return waves[name]


def crossings(time, level, threshold, rising):
    """Times at which level crosses threshold upward (rising) or downward, by interpolation."""
    above = level > threshold
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return time[index] + (threshold - level[index]) * (time[index + 1] - time[index]) / (level[index + 1] - level[index])


def lines(waves, vdd):
    """{line: level against its rail} over the run's time scale."""
    result = {}
    for name, (nodes, rail) in LINES.items():
        level = np.mean([column(waves, f"v({node})") for node in nodes], axis=0)
        result[name] = vdd - level if rail == "vdda" else level
    return result


def sleeps(waves, vddd):
    """(rise, fall) of each high stretch of PD."""
    time, pd = waves["time"], column(waves, "v(pd)")
    rises = crossings(time, pd, vddd / 2, rising=True)
    falls = crossings(time, pd, vddd / 2, rising=False)
    if len(rises) != len(falls) or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise RuntimeError("PD does not rise and fall in pairs")
    return list(zip(rises, falls))


def settle(instants, errors, fall, end):
    """Wake time from the fall of PD, or None if some line is outside the band at the last reading
    of the window (fall, end]; errors holds the largest relative error over the lines at each
    instant."""
    inside = (instants > fall) & (instants <= end)
    times, worst = instants[inside], errors[inside]
    if len(times) == 0:
        raise RuntimeError(f"no reading between {fall * 1e6:.3f} and {end * 1e6:.3f} us")
    if worst[-1] > BAND:
        return None
    outside = np.nonzero(worst > BAND)[0]
    if len(outside) == 0:
        return times[0] - fall
    last = outside[-1]
    crossing = times[last] + (worst[last] - BAND) / (worst[last] - worst[last + 1]) * (times[last + 1] - times[last])
    return crossing - fall


def mean_current(time, current, start, stop):
    """Mean of current over [start, stop], the ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)) / (stop - start))


def measure(waves, vdd, vddd):
    """The bench's figures (wake times in us, currents in uA), the slowest line after each sleep,
    and the sleeps whose wake had not settled by the end of their window."""
    time = column(waves, "time")
    rises = crossings(time, column(waves, "v(clk)"), vddd / 2, rising=True)
    if len(rises) < 2:
        raise RuntimeError("CLK does not run")
    period = float(np.median(np.diff(rises)))
    instants = rises - BEFORE_RISE
    levels = lines(waves, vdd)
    readings = {name: np.interp(instants, time, level) for name, level in levels.items()}

    stretches = sleeps(waves, vddd)
    short = [s for s in stretches if s[1] - s[0] < SHORT_SLEEP_CYCLES * period]
    long = [s for s in stretches if s[1] - s[0] > LONG_SLEEP + period]
    # the deck ends after the short sleep's window when the bias has not restarted
    stopped = len(stretches) == 1 and len(short) == 1
    if not stopped and (len(short) != 1 or len(long) != 1 or len(stretches) != 2):
        raise RuntimeError("the run needs one short sleep and one sleep longer than 50 us")

    first_rise = stretches[0][0]
    before = np.nonzero(instants < first_rise)[0]
    if len(before) < 1:
        raise RuntimeError("no reading before PD first rises")
    running = {name: values[before[-1]] for name, values in readings.items()}
    for name, value in running.items():
        if not abs(value) > 0:
            raise RuntimeError(f"{name} has no running value")
    relative = {name: np.abs(values - running[name]) / abs(running[name]) for name, values in readings.items()}
    stacked = np.array(list(relative.values()))
    errors = stacked.max(axis=0)
    names = list(relative)

    figures, slowest, unsettled = {}, {}, []
    for label, (rise, fall) in (("short", short[0]),) + (() if stopped else (("long", long[0]),)):
        later = [r for r, _ in stretches if r > fall]
        end = min(later) if later else time[-1]
        wake = settle(instants, errors, fall, end)
        window = (instants > fall) & (instants <= end)
        figures[f"wake_{label}_us"] = (end - fall) * 1e6 if wake is None else wake * 1e6
        if wake is None:
            unsettled.append(label)
        # the line with the largest error at the last reading outside the band, or at the end
        out = np.nonzero(window & (errors > BAND))[0]
        at = out[-1] if len(out) else np.nonzero(window)[0][0]
        slowest[label] = names[int(np.argmax(stacked[:, at]))]
    if stopped:
        if "short" not in unsettled:
            raise RuntimeError("the run ended after the short sleep, but its wake had settled")
        figures["wake_us"] = figures["wake_short_us"]
        return figures, slowest, unsettled
    figures["wake_us"] = max(figures["wake_short_us"], figures["wake_long_us"])

    rise, fall = long[0]
    stop = rises[rises < fall][-1]
    start = stop - period
    if start < rise + LONG_SLEEP:
        raise RuntimeError("the long sleep leaves no cycle 50 us after PD rose")
    parts = {pin: -mean_current(time, column(waves, f"i({source})"), start, stop) * 1e6 for pin, source in PINS.items()}
    figures["pd_current_ua"] = sum(max(part, 0.0) for part in parts.values())
    for pin, part in parts.items():
        figures[f"pd_{pin}_ua"] = part
    figures["pd_read_after_us"] = (start - rise) * 1e6
    return figures, slowest, unsettled


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    figures, slowest, unsettled = measure(read(folder / "wake.dat"), vdd, vddd)
    for label, name in slowest.items():
        print(f"slowest line after the {label} sleep: {name}")
    for label in unsettled:
        print(f"not settled by the end of the window after the {label} sleep: printed as the window's length")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
