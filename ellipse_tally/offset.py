"""Chopped and unchopped offset of one die, from the model fed by its charge-transfer benches.

The charge-transfer bench gives Int1's gain before trim, its op-amp offset and the switches'
charge injection; the chopper bench gives the offset difference of the two chopper states; two
operating points of Int2's op-amp give its offset, which reaches the unchopped result divided by
about c1 N / 2 and leaves the chopped one. Int2's deck holds other instances than the two
transients, so its sample k is another die's Int2 (its draw is still one of the same spread). The
figures are the model's unquantised results at zero input, OSR 256, since a code read at OSR 64
is either zero or a whole chopped half-step.
"""

import sys

from . import blocks, model, parameters, transfer

COUNT = 256


def main():
    run = parameters.Run.from_environment()
    coefficients, _, sampling = parameters.design()
    figures = parameters.side_by_side({
        "charge-transfer": lambda: transfer.measure(run.folder / "transfer", run.header, run.netlist),
        "chopper": lambda: transfer.measure(run.folder / "chop", run.header, run.netlist, chop=True),
        "Int2 offset": lambda: blocks.int2_offset(run.folder / "int2_offset", run.header, run.netlist),
    })
    plain, chop, int2 = figures["charge-transfer"], figures["chopper"], figures["Int2 offset"]
    errors = parameters.errors(sampling, transfer=parameters.from_transfer(plain), chop=parameters.from_chop(chop),
                               int2=parameters.from_int2_offset(int2))

    chopped = model.chopped(0.0, COUNT, coefficients, errors).analog[0]
    unchopped = model.unchopped_analog(0.0, COUNT, coefficients, errors)[0]

    for name in ("gain_err_pct", "gain_err_signed_pct", "offset_uv", "offset_abs_uv", "opamp_offset_uv",
                 "injection_uv", "opamp_gain_db", "fit_residual_uv"):
        print(f"{name} = {plain[name]:.6g}")
    for name in ("offset_chop0_uv", "offset_chop1_uv", "chop_residual_uv", "chop_residual_abs_uv"):
        print(f"{name} = {chop[name]:.6g}")
    print(f"int2_offset_uv = {int2['e_zero_uv']:.6g}")
    print(f"int2_referred_uv = {model.int2_offset_referred(errors.int2_offset, COUNT, coefficients) * 1e6:.6g}")
    print(f"chopped_signed_uv = {chopped * 1e6:.6g}")
    print(f"chopped_uv = {abs(chopped) * 1e6:.6g}")
    print(f"unchopped_signed_uv = {unchopped * 1e6:.6g}")
    print(f"unchopped_uv = {abs(unchopped) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
