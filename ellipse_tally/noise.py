"""Input-referred noise of a chopped result at OSR 256 and at OSR 512: an estimate from .noise and kT/C.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the op-amps'
densities come from .noise in phase 2 and the model carries them, with the sampling capacitors'
kT/C, through the chopped decimation. Cs and Cs2 are the schematics' MIMs at the corner's own
capacitance, read from two MIM squares simulated with the corner's models.
"""

import sys

from . import blocks, model, parameters

COUNT = 256
LONG_COUNT = 512
KELVIN = 273.15


def sources(figures, sampling, int2_capacitor, temperature):
    int1, int2 = figures["int1"], figures["int2"]
    for part in (int1, int2):
        parameters.require(part, "white_nv", "flicker_v2", "f_unity_hz", "beta")
    return model.NoiseSources(
        temperature=temperature + KELVIN,
        sampling_capacitor=sampling,
        int1_white=int1["white_nv"] * 1e-9,
        int1_flicker=int1["flicker_v2"],
        int1_unity=int1["f_unity_hz"],
        int1_beta=int1["beta"],
        int2_capacitor=int2_capacitor,
        int2_white=int2["white_nv"] * 1e-9,
        int2_flicker=int2["flicker_v2"],
        int2_unity=int2["f_unity_hz"],
        int2_beta=int2["beta"],
    )


def main():
    run = parameters.Run.from_environment()
    coefficients, _, nominal = parameters.design()
    found = parameters.side_by_side({
        "op-amp noise": lambda: blocks.opamp_noise(run.folder / "noise", run.header, run.netlist),
        "MIM": lambda: blocks.mim_constants(run.folder / "mim", run.header),
    })
    figures, constants = found["op-amp noise"], found["MIM"]
    sampling, int2_capacitor = parameters.int1_sampling(constants), parameters.int2_sampling(constants)
    found_sources = sources(figures, sampling, int2_capacitor, run.temperature)
    estimate = model.noise(found_sources, COUNT, coefficients)
    long_estimate = model.noise(found_sources, LONG_COUNT, coefficients)

    for opamp in ("int1", "int2"):
        for name in ("white_nv", "flicker_corner_hz", "f_unity_hz", "beta", "gain_db"):
            print(f"{opamp}_{name} = {figures[opamp][name]:.6g}")
    print(f"cs_ff = {sampling * 1e15:.6g}")
    print(f"cs_nominal_ff = {nominal * 1e15:.6g}")
    print(f"cs2_ff = {int2_capacitor * 1e15:.6g}")
    for name, value in estimate.items():
        if name != "total":
            print(f"{name}_uvrms = {value * 1e6:.4f}")
    print(f"uvrms = {estimate['total'] * 1e6:.4f}")
    for name, value in long_estimate.items():
        if name != "total":
            print(f"{name}_uvrms_osr512 = {value * 1e6:.4f}")
    print(f"uvrms_osr512 = {long_estimate['total'] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
