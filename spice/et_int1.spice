* et_int1: first integrator, op-amp and switched-capacitor network

.subckt et_int1 VDDA VSS INP INN REFP REFN VCMI VCMO IB OUTP OUTN P1 P1B P1D P1DB P2 P2B P2DP P2DPB P2DN P2DNB RST RSTB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xota VDDA VSS SUMP SUMN OUTP OUTN VCMO IB P1 P1B P2 P2B RST RSTB et_int1_ota
xsc VDDA VSS INP INN REFP REFN VCMI SUMP SUMN OUTP OUTN P1 P1D P1DB P2 P2DP P2DPB P2DN P2DNB RST RSTB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 et_int1_sc

* estimated wire loads
* summing nodes: short symmetric runs from the capacitor array to the input pair
csump SUMP VSS 15f
csumn SUMN VSS 15f
* outputs: runs to Int2 and the adder
coutp OUTP VSS 40f
coutn OUTN VSS 40f
.ends et_int1
