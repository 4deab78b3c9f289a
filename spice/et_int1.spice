* et_int1: first integrator, op-amp and switched-capacitor network

.subckt et_int1 VDDA VSS INP INN REFP REFN VCMI VCMO IB OUTP OUTN P1 P1B P1D P1DB P2 P2B P2DP P2DPB P2DN P2DNB RST RSTB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xota VDDA VSS SUMP SUMN OUTP OUTN VCMO IB P1 P1B P2 P2B RST RSTB et_int1_ota
xsc VDDA VSS INP INN REFP REFN VCMI SUMP SUMN OUTP OUTN P1 P1D P1DB P2 P2DP P2DPB P2DN P2DNB RST RSTB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 et_int1_sc

* estimated loads of the wires between the two drawn cells and beyond them; each cell's own
* wiring is in its extracted netlist
* summing nodes: about 75 um each from the corners of et_int1_sc's top edge to the input pair at
* the middle of et_int1_ota's bottom edge, shielded
csump SUMP VSS 10f
csumn SUMN VSS 10f
* outputs: about 100 um between the cells, then the runs to Int2 and the adder
coutp OUTP VSS 50f
coutn OUTN VSS 50f
.ends et_int1
