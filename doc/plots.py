"""The datasheet's plots in doc/figures, drawn from runs of the int1_ac, trim and inl benches.

A bench whose run folder is not given is run here with signoff sim, into build/datasheet. Every
plot names the run folder it was drawn from on standard output, for the caption.
"""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ellipse_tally.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SAMPLES = 30
TRIM_JOBS = 4

WIDTH_PX = 700
DPI = 100
SIZE_LIMIT = 100_000

TRIM_BITS = 5
CODE = 16
GAIN_LIMIT_PCT_FS = 0.05
STEP_LIMITS_PCT = (0.04, 0.06)
INL_LIMIT_LSB14 = 2.0
INL_STRETCH_LSB14 = 0.5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STYLES = {"tt": ("C0", "o"), "ss_cold": ("C1", "s"), "ss_hot": ("C3", "^"), "ff_hot": ("C2", "D")}


class PlotError(RuntimeError):
    pass


def simulate(bench, corner, folder, *options):
    """One signoff sim run of a bench at one corner; the run folder."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder), *options]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise PlotError(f"signoff sim {bench} at {corner} exited with {result.returncode}; see {folder}")
    return folder


def run_file(run, bench, point, name):
    path = Path(run) / "spec" / bench / point / name
    if not path.is_file():
        raise PlotError(f"no {path}")
    return path


def printed(path):
    """{name: value} of the 'name = number' lines of a log."""
    values = {}
    for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", path.read_text()):
        values[name] = float(value)
    return values


def require(values, path, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise PlotError(f"{path} prints no {', '.join(missing)}")
    return [values[name] for name in names]


def read_table(path, columns):
    """Rows of numbers under a header that names exactly these columns; blanks or commas between."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no {path}")
    lines = [line.replace(",", " ").split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != list(columns):
        raise PlotError(f"{path}: expected the columns {' '.join(columns)}")
    try:
        table = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise PlotError(f"{path}: a value is not a number") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(columns):
        raise PlotError(f"{path}: expected at least two rows of {len(columns)} values")
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: a value is not finite")
    return table.T


def read_values(run):
    """{(row, corner, sample): value} from a run's spec/values.csv; sample is 0 for a nominal run,
    and a row's conditions (vin_fs=0.7) stay with its corner."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"no {path}")
    values = {}
    with path.open(newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                where, value = record["where"].split(), float(record["value"])
            except (KeyError, AttributeError, TypeError, ValueError):
                raise PlotError(f"{path}: cannot read the line {record}") from None
            if len(where) == 3 and where[1] == "sample" and where[2].isdigit():
                key = (record["row"], where[0], int(where[2]))
            elif len(where) == 1:
                key = (record["row"], where[0], 0)
            elif all("=" in word for word in where[1:]):
                key = (record["row"], " ".join(where), 0)
            else:
                raise PlotError(f"{path}: cannot read the place {record['where']!r}")
            if not math.isfinite(value):
                raise PlotError(f"{path}: {record['row']} at {record['where']} is not finite")
            values[key] = value
    if not values:
        raise PlotError(f"{path} holds no values")
    return values


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py"})
    plt.close(figure)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise PlotError(f"{path} is {size} bytes, over {SIZE_LIMIT}")


def new_figure(height_px, columns=1, rows=1, sharex=True):
    return plt.subplots(rows, columns, figsize=(WIDTH_PX / DPI, height_px / DPI), dpi=DPI, sharex=sharex,
                        layout="constrained")


# int1 open loop

def plot_open_loop(run, path):
    data = run_file(run, "int1_ac", "tt", "open_loop.txt")
    frequency, gain_db, phase_deg = read_table(data, ("frequency", "adb", "aph"))
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{data}: the frequencies do not rise")
    log = run_file(run, "int1_ac", "tt", "run.log")
    dc_gain, ugb_mhz, margin = require(printed(log), log, "gain_db", "ugb_mhz", "pm_deg")

    figure, (top, bottom) = new_figure(420, rows=2)
    top.semilogx(frequency, gain_db, color="C0")
    top.axhline(0, color="0.6", linewidth=0.8)
    top.axvline(ugb_mhz * 1e6, color="0.6", linewidth=0.8, linestyle="--")
    top.set_ylabel("gain (dB)")
    top.set_title(f"Int1 open loop under its integrator load, tt: {dc_gain:.1f} dB, "
                  f"{ugb_mhz:.1f} MHz, {margin:.1f} deg", fontsize=9)
    bottom.semilogx(frequency, phase_deg, color="C1")
    bottom.axvline(ugb_mhz * 1e6, color="0.6", linewidth=0.8, linestyle="--")
    bottom.set_ylabel("phase (deg)")
    bottom.set_yticks(range(-360, 1, 90))
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", color="0.9", linewidth=0.5)
    save(figure, path)
    return data


# trim transfer

def trim_point(run, corner):
    """The folder of the nominal run at a corner, or of its first sample."""
    for point in (corner, f"{corner}_sample_1"):
        if (Path(run) / "spec" / "trim" / point).is_dir():
            return point
    raise PlotError(f"{run} holds no trim run at {corner}")


def gain_changes(weights):
    """Converter gain change of codes 0 to 31 from code 16, in percent, from the bit weights in percent
    of code 16's DAC charge."""
    weights = np.asarray(weights, dtype=float) / 100
    codes = np.arange(1 << TRIM_BITS)
    taken = np.array([sum(weights[bit] for bit in range(TRIM_BITS) if code >> bit & 1) for code in codes])
    charge = 1 + weights[TRIM_BITS - 1] - taken
    return (1 / charge - 1) * 100


def trim_changes(run, corner):
    log = run_file(run, "trim", trim_point(run, corner), "command.log")
    values = printed(log)
    weights = require(values, log, *(f"weight{bit}_pct" for bit in range(TRIM_BITS)))
    low, high = require(values, log, "low_pct", "high_pct")
    changes = gain_changes(weights)

    # the end codes that the bench printed must come out of the weights again
    if abs(changes[0] - low) > 1e-4 or abs(changes[-1] - high) > 1e-4:
        raise PlotError(f"{log}: the weights give {changes[0]:.5f}% and {changes[-1]:.5f}% at the end codes, "
                        f"the bench printed {low:.5f}% and {high:.5f}%")
    return changes, log


def plot_trim(runs, path):
    figure, (top, bottom) = new_figure(460, rows=2)
    codes = np.arange(1 << TRIM_BITS)
    sources = []
    for corner, run in runs.items():
        changes, log = trim_changes(run, corner)
        sources.append(log)
        color, marker = STYLES.get(corner, ("k", "."))
        top.plot(codes, changes, color=color, marker=marker, markersize=3, linewidth=0.8, label=corner)
        bottom.plot(codes[1:] - 0.5, np.diff(changes), color=color, marker=marker, markersize=3, linewidth=0.8)
    top.axhline(0, color="0.6", linewidth=0.8)
    top.axvline(CODE, color="0.6", linewidth=0.8)
    top.set_ylabel("gain change from code 16 (%)")
    top.set_title("Converter gain against trim code (Int1 extracted, one sample a corner)", fontsize=9)
    top.legend(fontsize=8)
    for limit in STEP_LIMITS_PCT:
        bottom.axhline(limit, color="C3", linewidth=0.8, linestyle="--")
    bottom.set_ylabel("step between codes (%)")
    bottom.set_xlabel("trim code")
    bottom.set_xticks(range(0, 32, 4))
    for axis in (top, bottom):
        axis.grid(True, color="0.9", linewidth=0.5)
    save(figure, path)
    return ", ".join(str(source) for source in sources)


# gain error before and after trim, across the trim span

SPAN = {"m075": "-0.75%", "m040": "-0.40%", "p040": "+0.40%", "p075": "+0.75%"}


def sample_points(run, corner):
    points = sorted((Path(run) / "spec" / "trim").glob(f"{corner}_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if not points:
        raise PlotError(f"{run} holds no trim samples at {corner}")
    return [point.name for point in points]


def span_errors(runs):
    """{corner: {reference error: (before, after)}} over the samples, the die's own references as "0"."""
    errors = {}
    for corner, run in runs.items():
        table = {name: ([], []) for name in ("0", *SPAN)}
        for point in sample_points(run, corner):
            log = run_file(run, "trim", point, "command.log")
            values = printed(log)
            before, after = require(values, log, "pre_err_pct_fs", "post_err_pct_fs")
            table["0"][0].append(before)
            table["0"][1].append(after)
            for name in SPAN:
                before, after = require(values, log, f"span_{name}_pre_pct_fs", f"span_{name}_err_pct_fs")
                table[name][0].append(before)
                table[name][1].append(after)
        errors[corner] = {name: (np.array(before), np.array(after)) for name, (before, after) in table.items()}
    return errors


def plot_span(runs, path):
    errors = span_errors(runs)
    figure, axis = new_figure(360)
    for corner, table in errors.items():
        color, marker = STYLES.get(corner, ("k", "."))
        for index, (before, after) in enumerate(table.values()):
            axis.plot(before, after, linestyle="none", color=color, marker=marker, markersize=3,
                      markerfacecolor="none", label=corner if index == 0 else None)
    axis.axhline(GAIN_LIMIT_PCT_FS, color="C3", linewidth=0.8, linestyle="--")
    axis.set_xlabel("gain error before trim, code 16 (% FS)")
    axis.set_ylabel("gain error after one trim (% FS)")
    axis.set_title("Trim at 1.8 V and 27 C, own references and reference errors of "
                   + ", ".join(SPAN.values()), fontsize=9)
    axis.set_ylim(0, GAIN_LIMIT_PCT_FS * 1.2)
    axis.grid(True, color="0.9", linewidth=0.5)
    axis.legend(fontsize=8, loc="upper center", ncol=4)
    save(figure, path)
    return ", ".join(f"{Path(run) / 'spec' / 'trim'} ({corner}, {len(table['0'][0])} samples)"
                     for (corner, run), table in zip(runs.items(), errors.values()))


# inl

def plot_inl(run, path):
    data = run_file(run, "inl", "tt", "inl.csv")
    inputs, deviation, ideal = read_table(data, ("input_fs", "deviation_lsb14", "ideal_lsb14"))
    log = run_file(run, "inl", "tt", "command.log")
    (lsb14,) = require(printed(log), log, "lsb14")
    if abs(np.max(np.abs(deviation)) - lsb14) > 1e-3:
        raise PlotError(f"{data}: the largest deviation is {np.max(np.abs(deviation)):.4f} LSB, "
                        f"the bench printed {lsb14:.4f}")

    figure, axis = new_figure(340)
    axis.plot(inputs, deviation, color="C0", linewidth=0.6, label=f"model, tt ({lsb14:.2f} LSB)")
    axis.plot(inputs, ideal, color="k", linewidth=0.4, alpha=0.6, label="ideal modulator")
    for limit, style in ((INL_LIMIT_LSB14, "--"), (INL_STRETCH_LSB14, ":")):
        for sign in (1, -1):
            axis.axhline(sign * limit, color="C3", linewidth=0.8, linestyle=style)
    axis.set_xlabel("input (FS)")
    axis.set_ylabel("INL (LSB at 14 bits)")
    axis.set_title("INL of a chopped OSR-256 result, end-point line over 90% of full scale", fontsize=9)
    axis.grid(True, color="0.9", linewidth=0.5)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, path)
    return data


def trim_runs(folders, build, corners):
    """{corner: run folder}: the folders given, or one run of 30 samples a corner."""
    runs = {}
    for folder in folders:
        corners_here = sorted({corner for row, corner, _ in read_values(folder) if row == "gain_trimmed"})
        if not corners_here:
            raise PlotError(f"{folder} holds no trim run")
        for corner in corners_here:
            runs[corner] = folder
    if folders:
        order = [*CORNERS, *sorted(set(runs) - set(CORNERS))]
        return {corner: runs[corner] for corner in order if corner in runs}
    for corner in corners:
        runs[corner] = simulate("trim", corner, build / f"trim_{corner}", "-j", str(TRIM_JOBS),
                                "--samples", str(SAMPLES))
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Draw the datasheet's plots, running each bench whose folder is not given.")
    parser.add_argument("--int1-ac", type=Path, help="a run folder of int1_ac at tt")
    parser.add_argument("--inl", type=Path, help="a run folder of inl at tt")
    parser.add_argument("--trim", type=Path, action="append", default=[],
                        help="a run folder of trim with 30 samples (repeat for each corner's folder)")
    parser.add_argument("--corners", default=",".join(CORNERS), help="trim corners to run when no folder is given")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "datasheet", help="where the benches run")
    parser.add_argument("--figures", type=Path, default=ROOT / "doc" / "figures")
    arguments = parser.parse_args(argv)

    try:
        arguments.figures.mkdir(parents=True, exist_ok=True)
        int1_ac = arguments.int1_ac or simulate("int1_ac", "tt", arguments.build / "int1_ac_tt")
        made = {"int1_open_loop.png": plot_open_loop(int1_ac, arguments.figures / "int1_open_loop.png")}
        inl = arguments.inl or simulate("inl", "tt", arguments.build / "inl_tt")
        made["inl_osr256.png"] = plot_inl(inl, arguments.figures / "inl_osr256.png")
        trims = trim_runs(arguments.trim, arguments.build, arguments.corners.split(","))
        made["trim_transfer.png"] = plot_trim(trims, arguments.figures / "trim_transfer.png")
        made["trim_span.png"] = plot_span(trims, arguments.figures / "trim_span.png")
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for name, source in made.items():
        print(f"{name}: {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
