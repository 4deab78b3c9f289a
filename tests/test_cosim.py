import pytest

from ellipse_tally.cosim import INPUTS, OUTPUTS, lines, probes, result

SUPPLY = 1.8


def log(code, rst=0, chop=1, pd=0, busy=1, done=0, err=0, name="seq"):
    levels = {"rst": rst, "chop": chop, "pd": pd, "busy": busy, "done": done, "err": err}
    levels |= {f"s{bit}": code >> bit & 1 for bit in range(19)}
    return "".join(f"{name}_out_{port} = {levels[port] * SUPPLY:.6e}\n" for port in OUTPUTS)


def test_vectors_list_the_ports_most_significant_first():
    text = lines("/run/et_seq.vvp", nodes={"d": "xadc.d", "rst": "rst_pin"})
    bridge_in = next(line for line in text.splitlines() if line.startswith("aseq_in "))
    assert bridge_in.startswith("aseq_in [clk por_n start awake osr_sel1 osr_sel0 xadc.d] "
                                "[seq_clk seq_por_n seq_start seq_awake seq_osr_sel1 seq_osr_sel0 seq_d]")
    bridge_out = next(line for line in text.splitlines() if line.startswith("aseq_out "))
    assert bridge_out.endswith("[rst_pin chop pd busy done err s18 s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 "
                               "s4 s3 s2 s1 s0] seq_dac")
    assert len(INPUTS) == 7 and len(OUTPUTS) == 25


def test_every_xspice_delay_is_set():
    text = lines("/run/et_seq.vvp", edge=3e-9, clock_to_output=0.7e-9)
    assert 'simulation="ivlng" sim_args=["/run/et_seq.vvp"] delay=7e-10' in text
    assert "rise_delay=1e-12 fall_delay=1e-12" in text
    assert "t_rise=3e-09 t_fall=3e-09" in text
    assert "in_low={vddd / 2} in_high={vddd / 2}" in text


# the ends at OSR 512 and values that need bit 17 or only bit 18 as the sign
@pytest.mark.parametrize("value", [2826, -2826, 65280, -65280, 1, -1, 261632, -261632, 131072, -131073, 183144])
def test_result_reads_s_as_signed(value):
    outputs = result(log(value & 0x7FFFF), SUPPLY)
    assert outputs["s"] == value
    assert outputs == {"rst": 0, "chop": 1, "pd": 0, "busy": 1, "done": 0, "err": 0, "s": value}


def test_s_is_nineteen_bits_wide():
    # bit 18 is the sign, so 2^18 - 1 reads as -1 and bit 17 alone as +131072
    assert result(log((1 << 19) - 1), SUPPLY)["s"] == -1
    assert result(log(1 << 17), SUPPLY)["s"] == 131072
    assert result(log(1 << 18), SUPPLY)["s"] == -262144


def test_result_reads_the_control_outputs():
    assert result(log(0, rst=1, chop=0, busy=0, done=1, name="end"), SUPPLY, name="end")["done"] == 1
    assert result(log(0, rst=1, chop=0, busy=0, done=1), SUPPLY)["chop"] == 0
    asleep = result(log(0, rst=1, chop=0, pd=1, busy=0, done=1), SUPPLY)
    assert asleep["pd"] == 1 and asleep["err"] == 0 and asleep["busy"] == 0
    refused = result(log(0, rst=1, chop=0, pd=1, busy=0, err=1), SUPPLY)
    assert refused["err"] == 1 and refused["pd"] == 1 and refused["done"] == 0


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
    for port in ("pd", "err", "s18"):
        with pytest.raises(RuntimeError):
            result("".join(line for line in log(5).splitlines(True) if not line.startswith(f"seq_out_{port} ")), SUPPLY)


def test_probes_measure_each_output_once():
    text = probes(147.2e-6, nodes={"done": "xadc.done"})
    assert text.count("meas tran ") == 25
    assert "meas tran seq_out_pd find v(pd) at=0.0001472" in text
    assert "meas tran seq_out_s18 find v(s18) at=0.0001472" in text
    assert "meas tran seq_out_done find v(xadc.done) at=0.0001472" in text
