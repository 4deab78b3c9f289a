"""Chopped and unchopped offset of one die, from the model fed by its charge-transfer benches.

The chopper bench (two charge transfers at zero input from one start, one in each chopper state)
gives each state's input-referred offset, and from its summing nodes the op-amp's own offset and
the switches' charge injection. Two operating points of Int2's op-amp give its offset, which reaches the unchopped result divided by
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
        "chopper": lambda: transfer.measure(run.folder / "chop", run.header, run.netlist, chop=True),
        "Int2 offset": lambda: blocks.int2_offset(run.folder / "int2_offset", run.header, run.netlist),
    })
    chop, int2 = figures["chopper"], figures["Int2 offset"]
    errors = parameters.errors(sampling, chop=parameters.from_chop_offsets(chop),
                               int2=parameters.from_int2_offset(int2))

    chopped = model.chopped(0.0, COUNT, coefficients, errors).analog[0]
    unchopped = model.unchopped_analog(0.0, COUNT, coefficients, errors)[0]

    for name in ("offset_chop0_uv", "offset_chop1_uv", "offset_abs_uv", "opamp_offset_uv", "injection_uv",
                 "opamp_gain_db", "chop_residual_uv", "chop_residual_abs_uv", "fit_residual_uv"):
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
