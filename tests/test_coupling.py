import pytest

from ellipse_tally import coupling

NETLIST = """* et_int1_ota, extracted by Magic
.subckt et_int1_ota VDDA VSS INP INN OUTP OUTN VCMO IB P1 P1B P2 P2B RST RSTB
X0 OUTP g2p VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1
+ nf=1
Cw0 g2p P2B 2.0e-15
Cw1 g2n P2B 0.1e-15
Cw2 g2p RST 0.3f
Cw3 P2B g2p 0.5e-15
Cw4 g2p VSS 10e-15
Cw5 VSS g2n 12e-15
Cw6 g2n IB 1e-15
Cw7 OUTP P1 0.2e-15
Cw8 OUTN P1B 0.6e-15
Cw9 OUTN VSS 40e-15
Cw10 OUTP VCMO 30e-15
Cw11 INP g2p 4e-15
Cw12 INN VSS 2e-15
Cw13 fp fn 1e-15
Cw14 zp zn 1e-15
Cw15 rpt rnt 1e-15
Cw16 rpb rnb 1e-15
.ends et_int1_ota
"""


def rows(text=NETLIST):
    cell, found = coupling.read(text)
    return {(row[0], row[1]): row[2:] for row in coupling.table(cell, found)}


def test_pairs_add_each_side_alone():
    table = rows()
    clock_p, clock_n, static_p, static_n = table["g2p", "g2n"]
    # both orders of a pair and a unit suffix add up; INP is no clock and no static net
    assert clock_p == pytest.approx(2.8e-15)
    assert clock_n == pytest.approx(0.1e-15)
    assert static_p == pytest.approx(10e-15)
    assert static_n == pytest.approx(13e-15)
    clock_p, clock_n, static_p, static_n = table["OUTP", "OUTN"]
    assert (clock_p, clock_n) == pytest.approx((0.2e-15, 0.6e-15))
    assert (static_p, static_n) == pytest.approx((30e-15, 40e-15))


def test_sides_do_not_swap():
    swapped = NETLIST.replace("g2p", "TEMP").replace("g2n", "g2p").replace("TEMP", "g2n")
    clock_p, clock_n, _, _ = rows(swapped)["g2p", "g2n"]
    assert clock_p == pytest.approx(0.1e-15)
    assert clock_n == pytest.approx(2.8e-15)


def test_report_prints_femtofarads(tmp_path):
    path = tmp_path / "et_int1_ota.spice"
    path.write_text(NETLIST)
    line = next(line for line in coupling.report(path).splitlines() if line.split()[:2] == ["g2p", "g2n"])
    assert [float(word) for word in line.split()[2:]] == pytest.approx([2.8, 0.1, 2.7, 10.0, 13.0, -3.0])


def test_missing_net_fails():
    with pytest.raises(ValueError, match="no net g2n"):
        rows(NETLIST.replace("g2n", "g2x"))


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        rows(NETLIST.replace("Cw3 P2B g2p 0.5e-15", "Cw3 P2B g2p"))
    with pytest.raises(ValueError):
        rows(NETLIST.replace("0.3f", "0.3q"))


def test_unknown_cell_and_empty_netlist_fail():
    with pytest.raises(ValueError):
        rows(NETLIST.replace("et_int1_ota", "et_nothing"))
    with pytest.raises(ValueError):
        coupling.read("* nothing\n.subckt et_int1_ota A B\n.ends\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        coupling.main([str(tmp_path / "absent.spice")])
