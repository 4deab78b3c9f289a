* et_int1: first integrator, op-amp and switched-capacitor network

.subckt et_int1 VDDA VSS INP INN REFP REFN VCMI VCMO IB OUTP OUTN P1 P1B P1D P1DB P2 P2B P2DP P2DPB P2DN P2DNB RST RSTB
+ PD PDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xota VDDA VSS SUMP SUMN OUTP OUTN VCMO IB P1 P1B P2 P2B RST RSTB PD PDB et_int1_ota
xsc VDDA VSS INP INN REFP REFN VCMI SUMP SUMN OUTP OUTN P1 P1D P1DB P2 P2DP P2DPB P2DN P2DNB RST RSTB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 et_int1_sc
xwires VSS SUMP SUMN OUTP OUTN et_int1_wires
.ends et_int1

* Estimated loads of the wires between the two drawn cells and on to the next stage, which are in
* neither cell's extraction. et_int1_ota stands centred over et_int1_sc, and each wire is a 0.3 um
* metal 3 between grounded metal 2 and metal 4, 0.28 fF/um.
.subckt et_int1_wires VSS SUMP SUMN OUTP OUTN
* summing nodes: 68 um from the top corners of et_int1_sc (x = 1.6 and 139.0 um) to the op-amp's
* inputs beside its middle (70.3 -+ 0.8 um), and 5 um across the channel between the cells
csump SUMP VSS 20f
csumn SUMN VSS 20f
* outputs: each crosses to the far side, 97 um from et_int1_sc's OUTN (6.6 um) to the op-amp's
* (103.3 um) and likewise for OUTP, and 5 um across the channel
coutp OUTP VSS 29f
coutn OUTN VSS 29f
* on to Int2 and the adder, not drawn yet: taken as one op-amp width, 80 um
cnextp OUTP VSS 22f
cnextn OUTN VSS 22f
* The two pin orders force three crossings: OUTP over SUMP's wire, OUTN over SUMN's and the
* outputs over each other. Magic extracts 0.07 fF where 0.3 um wires on metal 3 and 4 cross.
cxsump OUTP SUMP 0.07f
cxsumn OUTN SUMN 0.07f
cxout OUTP OUTN 0.07f
.ends et_int1_wires
