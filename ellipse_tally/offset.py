"""Chopped and unchopped offset of one die, from the model fed by its charge-transfer benches.

The charge-transfer bench gives Int1's gain before trim, its op-amp offset and the switches'
charge injection; the chopper bench gives the offset difference of the two chopper states. The
figures are the model's unquantised results at zero input, OSR 256, since a code read at OSR 64
is either zero or a whole chopped half-step.
"""

import sys

from . import model, parameters, transfer

COUNT = 256


def main():
    run = parameters.Run.from_environment()
    coefficients, _, sampling = parameters.design()
    figures = parameters.side_by_side({
        "charge-transfer": lambda: transfer.measure(run.folder / "transfer", run.header, run.netlist),
        "chopper": lambda: transfer.measure(run.folder / "chop", run.header, run.netlist, chop=True),
    })
    plain, chop = figures["charge-transfer"], figures["chopper"]
    errors = parameters.errors(sampling, transfer=parameters.from_transfer(plain), chop=parameters.from_chop(chop))

    chopped = model.chopped(0.0, COUNT, coefficients, errors).analog[0]
    unchopped = model.unchopped_analog(0.0, COUNT, coefficients, errors)[0]

    for name in ("gain_err_pct", "gain_err_signed_pct", "offset_uv", "offset_abs_uv", "opamp_offset_uv",
                 "injection_uv", "opamp_gain_db", "fit_residual_uv"):
        print(f"{name} = {plain[name]:.6g}")
    for name in ("offset_chop0_uv", "offset_chop1_uv", "chop_residual_uv", "chop_residual_abs_uv"):
        print(f"{name} = {chop[name]:.6g}")
    print(f"chopped_signed_uv = {chopped * 1e6:.6g}")
    print(f"chopped_uv = {abs(chopped) * 1e6:.6g}")
    print(f"unchopped_signed_uv = {unchopped * 1e6:.6g}")
    print(f"unchopped_uv = {abs(unchopped) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
