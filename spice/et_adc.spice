* et_adc: the ellipse-tally macro

.subckt et_adc VDDA VDDD VSS INP INN REFP REFN CLK RST PD CHOP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 D
xbias VDDA VSS IB1 IB2 PDI PDIB et_bias
xvcm REFP REFN VCMO VCMI VCMC VSS et_vcm
xchop VDDA VSS INP INN CHOP PDI UP UN et_chop
xint1 VDDA VSS UP UN REFP REFN VCMI VCMO IB1 V1P V1N P1 P1B P1D P1DB P2 P2B P2DP P2DPB P2DN P2DNB RSTI RSTIB
+ PDI PDIB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 et_int1
xint2 VDDA VSS V1P V1N VCMI VCMO IB2 V2P V2N P1 P1D P1DB P2 P2D P2DB RSTI RSTIB PDI et_int2
xadd VDDA VSS UP UN V1P V1N V2P V2N VCMO VCMC P1D P1DB P2 P2D P2DB YP YN et_adder
xcomp VDDA VSS YP YN LATCH D DB et_comp
xclk VDDD VSS CLK D DB RST PD P1 P1B P1D P1DB P2 P2B P2D P2DB P2DP P2DPB P2DN P2DNB LATCH RSTI RSTIB PDI PDIB et_clkgen

* estimated wire loads
* input pair after the chopper, shared by Int1 and the adder
cup UP VSS 30f
cun UN VSS 30f
* adder to comparator
cyp YP VSS 10f
cyn YN VSS 10f
* phase lines across the macro
cp1 P1 VSS 60f
cp1d P1D VSS 80f
cp2 P2 VSS 60f
cp2d P2D VSS 40f
clatch LATCH VSS 10f
cd D VSS 10f
cdb DB VSS 10f
.ends et_adc
