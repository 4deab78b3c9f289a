import subprocess
from pathlib import Path

import pytest

CHECKS = Path(__file__).resolve().parent.parent / "flow" / "sta_checks.sh"
OUTPUTS = ["rst", "chop", "pd", "busy", "done", "err"] + [f"s[{bit}]" for bit in range(19)]


def check(tmp_path, command, text):
    log = tmp_path / "sta.log"
    log.write_text(text)
    done = subprocess.run(["bash", "-c", f"set -euo pipefail; source {CHECKS}; {command} {log}"],
                          capture_output=True, text=True)
    return done.returncode, done.stdout.strip(), done.stderr


def sta_log(endpoint="busy output", slacks=None, setup="6.616085644382899", hold="0.871787333664994"):
    slacks = slacks or {port: 7.2 for port in OUTPUTS}
    lines = ["Startpoint: busy$_DFFE_PN1P_ (rising edge-triggered flip-flop clocked by clk)",
             f"setup_endpoint = {endpoint}"]
    lines += [f"output_slack {port} = {value}" for port, value in slacks.items()]
    lines += [f"setup_slack = {setup}", f"hold_slack = {hold}"]
    return "\n".join(lines) + "\n"


def test_constrained_block_passes(tmp_path):
    assert check(tmp_path, "constrained", sta_log())[0] == 0
    assert check(tmp_path, "constrained", sta_log(endpoint="s[18] output"))[0] == 0
    assert check(tmp_path, "constrained", sta_log(endpoint="pd output"))[0] == 0
    assert check(tmp_path, "constrained", sta_log(endpoint="err output"))[0] == 0


def test_lost_output_delay_fails(tmp_path):
    # without set_output_delay every output is unconstrained and the worst path ends at a register
    text = sta_log(endpoint="first[9]$_DFFE_PN0P_/D input", slacks={port: "INF" for port in OUTPUTS},
                   setup="473.09533984982454")
    code, _, error = check(tmp_path, "constrained", text)
    assert code == 1 and "finite setup slack" in error


@pytest.mark.parametrize("endpoint", ["first[9]$_DFFE_PN0P_/D input", "s[5]$_DFFE_PN0P_/RESET_B input",
                                      "start input", ""])
def test_worst_path_away_from_an_output_fails(tmp_path, endpoint):
    code, _, error = check(tmp_path, "constrained", sta_log(endpoint=endpoint))
    assert code == 1 and "not at an output" in error


def test_one_output_unconstrained_or_missing_fails(tmp_path):
    slacks = {port: 7.2 for port in OUTPUTS} | {"chop": "INF"}
    assert check(tmp_path, "constrained", sta_log(slacks=slacks))[0] == 1
    del slacks["chop"]
    code, _, error = check(tmp_path, "constrained", sta_log(slacks=slacks))
    assert code == 1 and "24 outputs" in error


def test_slack_is_read_to_four_places(tmp_path):
    assert check(tmp_path, "slack_setup() { slack $1 setup; }; slack_setup", sta_log())[:2] == (0, "6.6161")
    assert check(tmp_path, "slack_hold() { slack $1 hold; }; slack_hold", sta_log(hold="-0.125"))[:2] == (0, "-0.1250")


@pytest.mark.parametrize("setup", ["1.0000000433293989e+39", "INF", "nan", ""])
def test_slack_without_a_path_fails(tmp_path, setup):
    assert check(tmp_path, "slack_setup() { slack $1 setup; }; slack_setup", sta_log(setup=setup))[0] == 1


def test_error_lines_are_found(tmp_path):
    text = ("[INFO DRT-0199]   Number of violations = 0.\n[ERROR STA-0340] cannot open '/x.sdc'.\n"
            "Error: sta_slow.tcl, 3 STA-0340\nERROR: Module `et_seq' not found\n[CRITICAL GRT-0001] overflow\n"
            "[WARNING RSZ-0104] Net _310_ only has one pin.\n")
    code, found, _ = check(tmp_path, "errors", text)
    assert code == 0
    assert [line.split(":", 2)[1] for line in found.splitlines()] == ["2", "3", "4", "5"]
    assert check(tmp_path, "errors", "[INFO RSZ-0098] No setup violations found\n")[1] == ""


POWER = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.461559e-06 5.326715e-07 2.488834e-06 7.483064e-06  31.0%
Combinational        5.141733e-06 3.427739e-06 3.987558e-06 1.255703e-05  52.0%
------------------------------------------------------------------------
Total                1.234546e-05 4.876125e-06 6.920657e-06 2.414224e-05 100.0%
                            51.1%        20.2%        28.7%
"""


def test_leakage_is_the_total_rows_leakage_over_the_supply(tmp_path):
    # 6.920657 uW from 1.95 V; the internal, switching and total columns differ from it
    assert check(tmp_path, "leak() { leakage $1 1.95; }; leak", POWER)[:2] == (0, "3549.055")
    assert check(tmp_path, "leak() { leakage $1 1.8; }; leak", POWER)[:2] == (0, "3844.809")


@pytest.mark.parametrize("text", [
    POWER.replace("Total                1.2", "Sum                  1.2"),
    POWER.replace("Leakage", "Switching2"),
    POWER.replace("6.920657e-06", "0.000000e+00"),
    POWER.replace("6.920657e-06", "-6.920657e-06"),
    POWER.replace("6.920657e-06", "nan"),
    POWER.replace("6.920657e-06", "6.920657e+06"),
    POWER + POWER,
    "",
])
def test_leakage_without_one_total_fails(tmp_path, text):
    code, found, error = check(tmp_path, "leak() { leakage $1 1.95; }; leak", text)
    assert code == 1 and "no leakage" in error and found == ""


def test_supply_is_read_from_the_liberty(tmp_path):
    text = 'library ("ff") {\n    voltage_unit : "1V";\n    nom_voltage : 1.9500000000;\n    nom_temperature : 100;\n'
    assert check(tmp_path, "nominal_voltage", text)[:2] == (0, "1.9500000000")
    assert check(tmp_path, "nominal_voltage", text.replace("1.95", "1.60"))[:2] == (0, "1.6000000000")
    assert check(tmp_path, "nominal_voltage", text.replace("nom_voltage", "nom_current"))[0] == 1
    assert check(tmp_path, "nominal_voltage", text.replace("1.9500000000", "0"))[0] == 1
