"""The sequencer et_seq inside an ngspice transient, through d_cosim and Icarus Verilog.

The wrapper et_seq_cosim packs the inputs as one vector (clk, por_n, start, awake, osr_sel[1],
osr_sel[0], d) and the outputs as another (rst, chop, pd, busy, done, err, s[18] .. s[0]); the shim
maps the first node of each list to the most significant bit.
"""

import subprocess
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/et_seq_cosim.sv", "rtl/et_seq.sv"]
INPUTS = ("clk", "por_n", "start", "awake", "osr_sel1", "osr_sel0", "d")
CONTROLS = ("rst", "chop", "pd", "busy", "done", "err")
WIDTH = 19
OUTPUTS = CONTROLS + tuple(f"s{bit}" for bit in range(WIDTH - 1, -1, -1))


def compile_sequencer(folder):
    """iverilog into folder/et_seq.vvp; the path for sim_args."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "et_seq.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / source) for source in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not program.is_file():
        raise RuntimeError(f"iverilog failed ({compiled.returncode}): {compiled.stderr.strip()}")
    return program


def lines(program, nodes=None, supply="vddd", edge=2e-9, clock_to_output=0.5e-9, name="seq"):
    """SPICE lines of et_seq between analog nodes.

    nodes maps each port (INPUTS, OUTPUTS) to a node of the deck; a port left out gets the node
    of its own name. supply is the parameter (or number) of the digital supply. Every XSPICE delay is set here, because the bridges and d_cosim default to
    1 ns: the input bridge adds 1 ps, d_cosim stands for the flip-flops' clock-to-output delay,
    and the output bridge gives real edges.
    """
    nodes = {port: port for port in INPUTS + OUTPUTS} | (nodes or {})
    digital_in = [f"{name}_{port}" for port in INPUTS]
    digital_out = [f"{name}_{port}" for port in OUTPUTS]
    # one threshold at half the supply leaves no band in which an edge would read as unknown,
    # since 0 -> x -> 1 would clock the flip-flops twice
    return f"""* et_seq through d_cosim (Icarus Verilog)
a{name}_in [{' '.join(nodes[port] for port in INPUTS)}] [{' '.join(digital_in)}] {name}_adc
.model {name}_adc adc_bridge in_low={{{supply} / 2}} in_high={{{supply} / 2}} rise_delay=1e-12 fall_delay=1e-12
a{name} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {name}_logic
.model {name}_logic d_cosim simulation="ivlng" sim_args=["{program}"] delay={clock_to_output:.6g}
a{name}_out [{' '.join(digital_out)}] [{' '.join(nodes[port] for port in OUTPUTS)}] {name}_dac
.model {name}_dac dac_bridge out_low=0 out_high={{{supply}}} out_undef={{{supply} / 2}} t_rise={edge:.6g} t_fall={edge:.6g}
"""


def probes(instant, nodes=None, name="seq"):
    """Control lines that print every output at one instant, for result()."""
    nodes = {port: port for port in OUTPUTS} | (nodes or {})
    text = []
    for port in OUTPUTS:
        # the measure's name must differ from every node's, or $& reads the node's vector
        text.append(f"meas tran {name}_out_{port} find v({nodes[port]}) at={instant:.12g}")
        text.append(f'echo "{name}_out_{port} = $&{name}_out_{port}"')
    return "\n".join(text) + "\n"


def result(log, supply, name="seq"):
    """{port: 0 or 1} of the control outputs and the signed S, from the lines that probes() printed."""
    levels = {}
    for port in OUTPUTS:
        voltage = ngspice.value(log, f"{name}_out_{port}")
        if abs(voltage - supply / 2) < supply / 4:
            raise RuntimeError(f"{port} is between the rails ({voltage:.3f} V)")
        levels[port] = int(voltage > supply / 2)
    code = sum(levels[f"s{bit}"] << bit for bit in range(WIDTH))
    outputs = {port: levels[port] for port in CONTROLS}
    outputs["s"] = code - (1 << WIDTH) if levels[f"s{WIDTH - 1}"] else code
    return outputs
