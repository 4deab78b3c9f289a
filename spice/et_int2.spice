* et_int2: second integrator, op-amp and switched-capacitor network

.subckt et_int2 VDDA VSS INP INN VCMI VCMO IB OUTP OUTN P1 P1D P1DB P2 P2D P2DB RST RSTB PD
xota VDDA VSS SUMP SUMN OUTP OUTN VCMO IB PD et_int2_ota
xsc VDDA VSS INP INN VCMI SUMP SUMN OUTP OUTN P1 P1D P1DB P2 P2D P2DB RST RSTB et_int2_sc

* estimated wire loads
csump SUMP VSS 8f
csumn SUMN VSS 8f
coutp OUTP VSS 25f
coutn OUTN VSS 25f
.ends et_int2
