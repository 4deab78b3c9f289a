import pytest

from ellipse_tally.cosim import INPUTS, OUTPUTS, lines, probes, result

SUPPLY = 1.8


def log(code, rst=0, chop=1, busy=1, done=0, name="seq"):
    levels = {"rst": rst, "chop": chop, "busy": busy, "done": done}
    levels |= {f"s{bit}": code >> bit & 1 for bit in range(18)}
    return "".join(f"{name}_out_{port} = {levels[port] * SUPPLY:.6e}\n" for port in OUTPUTS)


def test_vectors_list_the_ports_most_significant_first():
    text = lines("/run/et_seq.vvp", nodes={"d": "xadc.d", "rst": "rst_pin"})
    bridge_in = next(line for line in text.splitlines() if line.startswith("aseq_in "))
    assert bridge_in.startswith("aseq_in [clk por_n start osr_sel xadc.d] [seq_clk seq_por_n seq_start seq_osr_sel seq_d]")
    bridge_out = next(line for line in text.splitlines() if line.startswith("aseq_out "))
    assert bridge_out.endswith("[rst_pin chop busy done s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0] seq_dac")
    assert len(INPUTS) == 5 and len(OUTPUTS) == 22


def test_every_xspice_delay_is_set():
    text = lines("/run/et_seq.vvp", edge=3e-9, clock_to_output=0.7e-9)
    assert 'simulation="ivlng" sim_args=["/run/et_seq.vvp"] delay=7e-10' in text
    assert "rise_delay=1e-12 fall_delay=1e-12" in text
    assert "t_rise=3e-09 t_fall=3e-09" in text
    assert "in_low={vddd / 2} in_high={vddd / 2}" in text


@pytest.mark.parametrize("value", [2826, -2826, 65280, -65280, 1, -1])
def test_result_reads_s_as_signed(value):
    outputs = result(log(value & 0x3FFFF), SUPPLY)
    assert outputs["s"] == value
    assert outputs == {"rst": 0, "chop": 1, "busy": 1, "done": 0, "s": value}


def test_result_reads_the_control_outputs():
    assert result(log(0, rst=1, chop=0, busy=0, done=1, name="end"), SUPPLY, name="end")["done"] == 1
    assert result(log(0, rst=1, chop=0, busy=0, done=1), SUPPLY)["chop"] == 0


def test_level_between_the_rails_fails():
    text = log(2826).replace("seq_out_s3 = 1.800000e+00", "seq_out_s3 = 9.000000e-01")
    assert text != log(2826)
    with pytest.raises(RuntimeError):
        result(text, SUPPLY)


def test_missing_or_failed_measurement_fails():
    with pytest.raises(RuntimeError):
        result(log(5).replace("seq_out_s0 = 1.800000e+00\n", ""), SUPPLY)
    with pytest.raises(RuntimeError):
        result(log(5).replace("seq_out_s0 = 1.800000e+00", "seq_out_s0 = "), SUPPLY)


def test_probes_measure_each_output_once():
    text = probes(147.2e-6, nodes={"done": "xadc.done"})
    assert text.count("meas tran ") == 22
    assert "meas tran seq_out_done find v(xadc.done) at=0.0001472" in text
