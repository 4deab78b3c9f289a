"""The model's parameters from the short transistor benches of one corner and sample.

Every command bench that runs the model calls the benches it needs here, side by side, in its own
run folder. Nothing is kept between runs.
"""

import json
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from . import caps, model

ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Run:
    folder: Path
    header: str
    netlist: str
    temperature: float

    @classmethod
    def from_environment(cls):
        return cls(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   float(os.environ["SIGNOFF_TEMP"]))


def side_by_side(jobs):
    """{name: function()} run at once; {name: result}. Every job ends before a failure is raised."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        errors = {name: future.exception() for name, future in futures.items()}
    failed = {name: error for name, error in errors.items() if error is not None}
    if failed:
        name, error = next(iter(failed.items()))
        raise RuntimeError(f"the {name} bench failed: {error}") from error
    return {name: future.result() for name, future in futures.items()}


def design():
    """Loop coefficients, trim step and sampling capacitor of the schematics (never the extracted netlist)."""
    coefficients, step = caps.schematic_design(ROOT / "build" / "netlist")
    constants = caps.mim_constants()
    text = (ROOT / "build" / "netlist" / "et_int1_sc.spice").read_text()
    table = caps.capacitors(text, "et_int1_sc", constants)
    sampling = (caps.total(table, "CSP") + caps.total(table, "CSN")) / 2
    return coefficients, step, sampling


def int2_sampling(constants=None):
    """Cs2 per side, from Int2's schematic, with the kit's nominal MIM or the constants given."""
    text = (ROOT / "build" / "netlist" / "et_int2_sc.spice").read_text()
    table = caps.capacitors(text, "et_int2_sc", constants or caps.mim_constants())
    return (caps.total(table, "CS2P") + caps.total(table, "CS2N")) / 2


def int1_sampling(constants):
    """Cs per side, from Int1's schematic, with the MIM constants given."""
    text = (ROOT / "build" / "netlist" / "et_int1_sc.spice").read_text()
    table = caps.capacitors(text, "et_int1_sc", constants)
    return (caps.total(table, "CSP") + caps.total(table, "CSN")) / 2


def require(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"a bench gave no {', '.join(missing)}")
    return [figures[name] for name in names]


def from_transfer(figures):
    """Int1's gain before trim, offset, injection and gain from the charge-transfer bench."""
    gain_pct, opamp_uv, injection_uv, gain_db, echo = require(
        figures, "gain_err_signed_pct", "opamp_offset_uv", "injection_uv", "opamp_gain_db", "echo")
    return {
        "gain": gain_pct / 100,
        "opamp_offset": opamp_uv * 1e-6,
        "injection": injection_uv * 1e-6,
        "int1": model.Swing.linear(10 ** (gain_db / 20)),
        "dac_echo": echo,
    }


def from_chop(figures):
    (residual_uv,) = require(figures, "chop_residual_uv")
    return {"chop_asymmetry": residual_uv * 1e-6}


def from_chop_offsets(figures):
    """Int1's offsets and gain from the chopper bench alone, for a model at zero input, where the
    gain before trim moves nothing."""
    opamp_uv, injection_uv, gain_db = require(figures, "opamp_offset_uv", "injection_uv", "opamp_gain_db")
    return {
        "opamp_offset": opamp_uv * 1e-6,
        "injection": injection_uv * 1e-6,
        "int1": model.Swing.linear(10 ** (gain_db / 20)),
    } | from_chop(figures)


def errors(sampling, **parts):
    """model.Errors from the dicts that the from_* functions give; a later part wins."""
    values = {"sampling_capacitor": sampling}
    for part in parts.values():
        values.update(part)
    return model.Errors(**values)


def swing(output, error):
    """A model.Swing from a DC sweep, less its value at zero output, which is the op-amp's offset
    and enters the model once, from the charge-transfer bench."""
    output, error = np.asarray(output, float), np.asarray(error, float)
    zero = int(np.argmin(np.abs(output)))
    return model.Swing(tuple(output), tuple(error - error[zero]))


def from_int1_swing(figures):
    output, error = require(figures, "v", "e")
    return {"int1": swing(output, error)}


def from_int2_gain(figures):
    """Int2's op-amp over its swing, and its offset: the input at zero output."""
    output, error = require(figures, "v2", "e2")
    zero = int(np.argmin(np.abs(np.asarray(output, float))))
    return {"int2": swing(output, error), "int2_offset": float(np.asarray(error, float)[zero])}


def from_int2_offset(figures):
    (offset_uv,) = require(figures, "e_zero_uv")
    return {"int2_offset": offset_uv * 1e-6}


def from_comparator(figures, coefficients):
    """The comparator decides high above its offset; the adder divides y by (b0 + a1 + a2) on the way."""
    (offset_uv,) = require(figures, "offset_uv")
    return {"comparator_offset": -offset_uv * 1e-6 * (coefficients.b0 + coefficients.a1 + coefficients.a2) / coefficients.b0}


def loop_benches(run):
    """The benches of the whole loop's parameters, as jobs for side_by_side()."""
    from . import blocks, transfer

    return {
        "charge-transfer": lambda: transfer.measure(run.folder / "transfer", run.header, run.netlist),
        "Int1 swing": lambda: blocks.int1_swing(run.folder / "int1_swing", run.header, run.netlist),
        "Int2 gain": lambda: blocks.int2_gain(run.folder / "int2_gain", run.header, run.netlist),
        "comparator": lambda: blocks.comparator_offset(run.folder / "comparator", run.header, run.netlist),
    }


def loop_errors(figures, sampling, coefficients):
    """model.Errors from the figures of loop_benches()."""
    return errors(
        sampling,
        transfer=from_transfer(figures["charge-transfer"]),
        int1=from_int1_swing(figures["Int1 swing"]),
        int2=from_int2_gain(figures["Int2 gain"]),
        comparator=from_comparator(figures["comparator"], coefficients),
    )


def save_errors(path, errors):
    """model.Errors as JSON, so that the model can be run again on one corner's terms."""
    record = {}
    for item in fields(errors):
        value = getattr(errors, item.name)
        if isinstance(value, model.Swing):
            value = {"output": list(value.output), "error": list(value.error)}
        elif isinstance(value, tuple):
            value = list(value)
        record[item.name] = value
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load_errors(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RuntimeError(f"no errors can be read from {path}: {error}") from None
    if not isinstance(record, dict):
        raise RuntimeError(f"{path} holds no table of errors")
    unknown = set(record) - {item.name for item in fields(model.Errors)}
    if unknown:
        raise RuntimeError(f"{path} names no error {', '.join(sorted(unknown))}")
    for name in ("int1", "int2"):
        if name in record:
            part = record[name]
            if not isinstance(part, dict) or set(part) != {"output", "error"}:
                raise RuntimeError(f"{path}: {name} is not a swing")
            record[name] = model.Swing(tuple(part["output"]), tuple(part["error"]))
    if record.get("trim_weights") is not None:
        record["trim_weights"] = tuple(record["trim_weights"])
    return model.Errors(**record)
