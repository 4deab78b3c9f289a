v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=1 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l0 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pg}
C {lab_pin.sym} 20 30 2 0 {name=l2 lab=p1}
C {lab_pin.sym} 20 0 2 0 {name=l3 lab=VDDA}
T {wide, low VSG for 1.62 V} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MP2 L=1 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -30 2 0 {name=l4 lab=VDDA}
C {lab_pin.sym} 430 0 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 470 30 2 0 {name=l6 lab=p2}
C {lab_pin.sym} 470 0 2 0 {name=l7 lab=VDDA}
T {matches MP1} 510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MP3 L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 2 0 {name=l8 lab=p1}
C {lab_pin.sym} -20 250 0 0 {name=l9 lab=vcp}
C {lab_pin.sym} 20 280 2 0 {name=l10 lab=ng}
C {lab_pin.sym} 20 250 2 0 {name=l11 lab=VDDA}
T {cascode, line} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 250 0 0 {name=MP4 L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 220 2 0 {name=l12 lab=p2}
C {lab_pin.sym} 430 250 0 0 {name=l13 lab=vcp}
C {lab_pin.sym} 470 280 2 0 {name=l14 lab=pg}
C {lab_pin.sym} 470 250 2 0 {name=l15 lab=VDDA}
T {cascode, line} 510 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 2 0 {name=l16 lab=ng}
C {lab_pin.sym} -20 500 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} 20 530 2 0 {name=l18 lab=n1}
C {lab_pin.sym} 20 500 2 0 {name=l19 lab=VSS}
T {cascode, line} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 500 0 0 {name=MN4 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 470 2 0 {name=l20 lab=pg}
C {lab_pin.sym} 430 500 0 0 {name=l21 lab=vcn}
C {lab_pin.sym} 470 530 2 0 {name=l22 lab=n2}
C {lab_pin.sym} 470 500 2 0 {name=l23 lab=VSS}
T {cascode, line} 510 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MN1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 2 0 {name=l24 lab=n1}
C {lab_pin.sym} -20 750 0 0 {name=l25 lab=ng}
C {lab_pin.sym} 20 780 2 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 750 2 0 {name=l27 lab=VSS}
T {unit, 5 uA} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 750 0 0 {name=MN2A L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 720 2 0 {name=l28 lab=n2}
C {lab_pin.sym} 430 750 0 0 {name=l29 lab=ng}
C {lab_pin.sym} 470 780 2 0 {name=l30 lab=nr}
C {lab_pin.sym} 470 750 2 0 {name=l31 lab=VSS}
T {K = 4 units} 510 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MN2B L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 2 0 {name=l32 lab=n2}
C {lab_pin.sym} 880 750 0 0 {name=l33 lab=ng}
C {lab_pin.sym} 920 780 2 0 {name=l34 lab=nr}
C {lab_pin.sym} 920 750 2 0 {name=l35 lab=VSS}
T {K = 4 units} 960 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 750 0 0 {name=MN2C L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 720 2 0 {name=l36 lab=n2}
C {lab_pin.sym} 1330 750 0 0 {name=l37 lab=ng}
C {lab_pin.sym} 1370 780 2 0 {name=l38 lab=nr}
C {lab_pin.sym} 1370 750 2 0 {name=l39 lab=VSS}
T {K = 4 units} 1410 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=MN2D L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 720 2 0 {name=l40 lab=n2}
C {lab_pin.sym} 1780 750 0 0 {name=l41 lab=ng}
C {lab_pin.sym} 1820 780 2 0 {name=l42 lab=nr}
C {lab_pin.sym} 1820 750 2 0 {name=l43 lab=VSS}
T {K = 4 units} 1860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 0 0 0 {name=MP5 L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -30 2 0 {name=l44 lab=VDDA}
C {lab_pin.sym} 2230 0 0 0 {name=l45 lab=pg}
C {lab_pin.sym} 2270 30 2 0 {name=l46 lab=vcn}
C {lab_pin.sym} 2270 0 2 0 {name=l47 lab=VDDA}
T {half the core current} 2310 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 750 0 0 {name=MN5 L=4 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 720 2 0 {name=l48 lab=vcn}
C {lab_pin.sym} 2230 750 0 0 {name=l49 lab=vcn}
C {lab_pin.sym} 2270 780 2 0 {name=l50 lab=VSS}
C {lab_pin.sym} 2270 750 2 0 {name=l51 lab=VSS}
T {weak diode, VDS of MN1 near 0.3 V} 2310 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 750 0 0 {name=MN6 L=4 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 720 2 0 {name=l52 lab=vcp}
C {lab_pin.sym} 2680 750 0 0 {name=l53 lab=vcn}
C {lab_pin.sym} 2720 780 2 0 {name=l54 lab=VSS}
C {lab_pin.sym} 2720 750 2 0 {name=l55 lab=VSS}
T {copies MN5} 2760 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MP6 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 2 0 {name=l56 lab=VDDA}
C {lab_pin.sym} 2680 0 0 0 {name=l57 lab=vcp}
C {lab_pin.sym} 2720 30 2 0 {name=l58 lab=vcp}
C {lab_pin.sym} 2720 0 2 0 {name=l59 lab=VDDA}
T {weak diode, VSD of MP1 about 0.15 V} 2760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3150 750 0 0 {name=MN7A L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3170 720 2 0 {name=l60 lab=o1}
C {lab_pin.sym} 3130 750 0 0 {name=l61 lab=ng}
C {lab_pin.sym} 3170 780 2 0 {name=l62 lab=VSS}
C {lab_pin.sym} 3170 750 2 0 {name=l63 lab=VSS}
T {two units, 10 uA} 3210 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 750 0 0 {name=MN7B L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 720 2 0 {name=l64 lab=o1}
C {lab_pin.sym} 3580 750 0 0 {name=l65 lab=ng}
C {lab_pin.sym} 3620 780 2 0 {name=l66 lab=VSS}
C {lab_pin.sym} 3620 750 2 0 {name=l67 lab=VSS}
T {two units, 10 uA} 3660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3150 500 0 0 {name=MN8A L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3170 470 2 0 {name=l68 lab=IB1}
C {lab_pin.sym} 3130 500 0 0 {name=l69 lab=vcn}
C {lab_pin.sym} 3170 530 2 0 {name=l70 lab=o1}
C {lab_pin.sym} 3170 500 2 0 {name=l71 lab=VSS}
T {cascode} 3210 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 500 0 0 {name=MN8B L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 470 2 0 {name=l72 lab=IB1}
C {lab_pin.sym} 3580 500 0 0 {name=l73 lab=vcn}
C {lab_pin.sym} 3620 530 2 0 {name=l74 lab=o1}
C {lab_pin.sym} 3620 500 2 0 {name=l75 lab=VSS}
T {cascode} 3660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4050 750 0 0 {name=MN9 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4070 720 2 0 {name=l76 lab=o2}
C {lab_pin.sym} 4030 750 0 0 {name=l77 lab=ng}
C {lab_pin.sym} 4070 780 2 0 {name=l78 lab=VSS}
C {lab_pin.sym} 4070 750 2 0 {name=l79 lab=VSS}
T {one unit, 5 uA} 4110 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4050 500 0 0 {name=MN10 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4070 470 2 0 {name=l80 lab=IB2}
C {lab_pin.sym} 4030 500 0 0 {name=l81 lab=vcn}
C {lab_pin.sym} 4070 530 2 0 {name=l82 lab=o2}
C {lab_pin.sym} 4070 500 2 0 {name=l83 lab=VSS}
T {cascode} 4110 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 0 0 0 {name=MP7 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -30 2 0 {name=l84 lab=VDDA}
C {lab_pin.sym} 4480 0 0 0 {name=l85 lab=pg}
C {lab_pin.sym} 4520 30 2 0 {name=l86 lab=sd}
C {lab_pin.sym} 4520 0 2 0 {name=l87 lab=VDDA}
T {raises sd once the core runs} 4560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 750 0 0 {name=MN11 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 720 2 0 {name=l88 lab=sd}
C {lab_pin.sym} 4480 750 0 0 {name=l89 lab=su}
C {lab_pin.sym} 4520 780 2 0 {name=l90 lab=VSS}
C {lab_pin.sym} 4520 750 2 0 {name=l91 lab=VSS}
T {weak, latches sd low until then} 4560 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4950 750 0 0 {name=MN14 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4970 720 2 0 {name=l92 lab=sd}
C {lab_pin.sym} 4930 750 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 4970 780 2 0 {name=l94 lab=VSS}
C {lab_pin.sym} 4970 750 2 0 {name=l95 lab=VSS}
T {leakage, clears sd when off} 5010 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 0 0 0 {name=MP8 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -30 2 0 {name=l96 lab=VDDA}
C {lab_pin.sym} 5380 0 0 0 {name=l97 lab=sd}
C {lab_pin.sym} 5420 30 2 0 {name=l98 lab=su}
C {lab_pin.sym} 5420 0 2 0 {name=l99 lab=VDDA}
T {inverter} 5460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 750 0 0 {name=MN12 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 720 2 0 {name=l100 lab=su}
C {lab_pin.sym} 5380 750 0 0 {name=l101 lab=sd}
C {lab_pin.sym} 5420 780 2 0 {name=l102 lab=VSS}
C {lab_pin.sym} 5420 750 2 0 {name=l103 lab=VSS}
T {inverter} 5460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5850 750 0 0 {name=MN13 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5870 720 2 0 {name=l104 lab=pg}
C {lab_pin.sym} 5830 750 0 0 {name=l105 lab=su}
C {lab_pin.sym} 5870 780 2 0 {name=l106 lab=leg}
C {lab_pin.sym} 5870 750 2 0 {name=l107 lab=VSS}
T {pulls the PMOS gates down} 5910 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 1000 0 0 {name=R1 L=17.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 970 0 0 {name=l108 lab=nr}
C {lab_pin.sym} 450 1030 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 430 1000 0 0 {name=l110 lab=VSS}
T {sets 5 uA in the core} 510 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4950 1000 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4950 970 0 0 {name=l111 lab=sd}
C {lab_pin.sym} 4950 1030 0 0 {name=l112 lab=VSS}
T {53 fF, holds sd low on a fast ramp} 5010 990 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA sim_pinnumber=1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {opin.sym} -400 80 0 0 {name=p3 lab=IB1 sim_pinnumber=3}
C {opin.sym} -400 120 0 0 {name=p4 lab=IB2 sim_pinnumber=4}
C {sky130_fd_pr/pfet_01v8.sym} 6300 0 0 0 {name=MP9 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 -30 2 0 {name=l113 lab=VDDA}
C {lab_pin.sym} 6280 0 0 0 {name=l114 lab=PDB}
C {lab_pin.sym} 6320 30 2 0 {name=l115 lab=pg}
C {lab_pin.sym} 6320 0 2 0 {name=l116 lab=VDDA}
T {pg to VDDA in PD, small and L=0.5 for low leakage} 6360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6750 0 0 0 {name=MP10 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6770 -30 2 0 {name=l117 lab=VDDA}
C {lab_pin.sym} 6730 0 0 0 {name=l118 lab=PDB}
C {lab_pin.sym} 6770 30 2 0 {name=l119 lab=vcp}
C {lab_pin.sym} 6770 0 2 0 {name=l120 lab=VDDA}
T {vcp to VDDA in PD, sized as MP9} 6810 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 750 0 0 {name=MN15 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 720 2 0 {name=l121 lab=ng}
C {lab_pin.sym} 6280 750 0 0 {name=l122 lab=PD}
C {lab_pin.sym} 6320 780 2 0 {name=l123 lab=VSS}
C {lab_pin.sym} 6320 750 2 0 {name=l124 lab=VSS}
T {ng to VSS in PD, sized as MP9} 6360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6750 750 0 0 {name=MN16 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6770 720 2 0 {name=l125 lab=vcn}
C {lab_pin.sym} 6730 750 0 0 {name=l126 lab=PD}
C {lab_pin.sym} 6770 780 2 0 {name=l127 lab=VSS}
C {lab_pin.sym} 6770 750 2 0 {name=l128 lab=VSS}
T {vcn to VSS in PD, sized as MP9, so IB1 = IB2 = 0} 6810 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 750 0 0 {name=MN17 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 720 2 0 {name=l129 lab=sd}
C {lab_pin.sym} 7180 750 0 0 {name=l130 lab=PD}
C {lab_pin.sym} 7220 780 2 0 {name=l131 lab=VSS}
C {lab_pin.sym} 7220 750 2 0 {name=l132 lab=VSS}
T {re-arms the leg in PD, clears 53 fF in ns} 7260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5850 1000 0 0 {name=MN18 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5870 970 2 0 {name=l133 lab=leg}
C {lab_pin.sym} 5830 1000 0 0 {name=l134 lab=PDB}
C {lab_pin.sym} 5870 1030 2 0 {name=l135 lab=VSS}
C {lab_pin.sym} 5870 1000 2 0 {name=l136 lab=VSS}
T {opens the leg in PD, 16 times MN13's W/L} 5910 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7650 0 0 0 {name=MP11 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7670 -30 2 0 {name=l137 lab=VDDA}
C {lab_pin.sym} 7630 0 0 0 {name=l138 lab=PDB}
C {lab_pin.sym} 7670 30 2 0 {name=l139 lab=IB1}
C {lab_pin.sym} 7670 0 2 0 {name=l140 lab=VDDA}
T {IB1 to VDDA in PD, so that Int1's mirrors do not run on the charge of their gates; sized as MP9} 7710 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8100 0 0 0 {name=MP12 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8120 -30 2 0 {name=l141 lab=VDDA}
C {lab_pin.sym} 8080 0 0 0 {name=l142 lab=PDB}
C {lab_pin.sym} 8120 30 2 0 {name=l143 lab=IB2}
C {lab_pin.sym} 8120 0 2 0 {name=l144 lab=VDDA}
T {IB2 to VDDA in PD, as MP11} 8160 -10 0 0 0.2 0.2 {}
C {ipin.sym} -400 160 0 0 {name=p5 lab=PD sim_pinnumber=5}
C {ipin.sym} -400 200 0 0 {name=p6 lab=PDB sim_pinnumber=6}
