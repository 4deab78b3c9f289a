v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA sim_pinnumber=1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUTP sim_pinnumber=5}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTN sim_pinnumber=6}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VCMO sim_pinnumber=7}
C {iopin.sym} -400 280 0 0 {name=p8 lab=IB sim_pinnumber=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l0 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 30 2 0 {name=l2 lab=RB}
C {lab_pin.sym} 20 0 2 0 {name=l3 lab=VDDA}
T {IB diode, 5 uA, L=2 for mirror matching} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M2 L=1 W=14 nf=2 mult=1 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 2 0 {name=l4 lab=RB}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=VBPC}
C {lab_pin.sym} 540 30 2 0 {name=l6 lab=IB}
C {lab_pin.sym} 540 0 2 0 {name=l7 lab=VDDA}
T {holds M1 at the top-source Vds} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M3 L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 2 0 {name=l8 lab=VDDA}
C {lab_pin.sym} 1020 0 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 1060 30 2 0 {name=l10 lab=VX}
C {lab_pin.sym} 1060 0 2 0 {name=l11 lab=VDDA}
T {2.5 uA, no cascode, so VBPC always starts} 980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M4 L=4 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 2 0 {name=l12 lab=VX}
C {lab_pin.sym} 1540 0 0 0 {name=l13 lab=VX}
C {lab_pin.sym} 1580 30 2 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1580 0 2 0 {name=l15 lab=VSS}
T {reference for the VBPC sink} 1500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=M5 L=4 W=20 nf=5 mult=1 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 2 0 {name=l16 lab=VBPC}
C {lab_pin.sym} 2060 0 0 0 {name=l17 lab=VX}
C {lab_pin.sym} 2100 30 2 0 {name=l18 lab=VSS}
C {lab_pin.sym} 2100 0 2 0 {name=l19 lab=VSS}
T {5 uA into the VBPC diode} 2020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M6 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 2 0 {name=l20 lab=VDDA}
C {lab_pin.sym} 2580 0 0 0 {name=l21 lab=VBPC}
C {lab_pin.sym} 2620 30 2 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 2620 0 2 0 {name=l23 lab=VDDA}
T {weak diode, top sources at 0.25 V Vds} 2540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M7 L=2 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 2 0 {name=l24 lab=VDDA}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=IB}
C {lab_pin.sym} 20 290 2 0 {name=l26 lab=RF}
C {lab_pin.sym} 20 260 2 0 {name=l27 lab=VDDA}
T {5 uA to the sink reference} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=M8 L=1 W=14 nf=2 mult=1 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 2 0 {name=l28 lab=RF}
C {lab_pin.sym} 500 260 0 0 {name=l29 lab=VBPC}
C {lab_pin.sym} 540 290 2 0 {name=l30 lab=VBN}
C {lab_pin.sym} 540 260 2 0 {name=l31 lab=VDDA}
T {same Vds as M1} 460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=M9 L=4 W=20 nf=5 mult=1 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 2 0 {name=l32 lab=RN}
C {lab_pin.sym} 1020 260 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 1060 290 2 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1060 260 2 0 {name=l35 lab=VSS}
T {sink reference, 1 uA a finger} 980 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 260 0 0 {name=M10 L=1 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 230 2 0 {name=l36 lab=VBN}
C {lab_pin.sym} 1540 260 0 0 {name=l37 lab=VBNC}
C {lab_pin.sym} 1580 290 2 0 {name=l38 lab=RN}
C {lab_pin.sym} 1580 260 2 0 {name=l39 lab=VSS}
T {gives M9 the folding-node Vds} 1500 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 260 0 0 {name=M11 L=2 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 230 2 0 {name=l40 lab=VDDA}
C {lab_pin.sym} 2060 260 0 0 {name=l41 lab=IB}
C {lab_pin.sym} 2100 290 2 0 {name=l42 lab=VBNC}
C {lab_pin.sym} 2100 260 2 0 {name=l43 lab=VDDA}
T {5 uA to the VBNC diode} 2020 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 260 0 0 {name=M12 L=4 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 230 2 0 {name=l44 lab=VBNC}
C {lab_pin.sym} 2580 260 0 0 {name=l45 lab=VBNC}
C {lab_pin.sym} 2620 290 2 0 {name=l46 lab=VSS}
C {lab_pin.sym} 2620 260 2 0 {name=l47 lab=VSS}
T {long diode, folding nodes near 0.25 V} 2540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M13 L=2 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 2 0 {name=l48 lab=VDDA}
C {lab_pin.sym} -20 520 0 0 {name=l49 lab=IB}
C {lab_pin.sym} 20 550 2 0 {name=l50 lab=RT}
C {lab_pin.sym} 20 520 2 0 {name=l51 lab=VDDA}
T {tail, 10 uA} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=M14 L=1 W=28 nf=4 mult=1 ad=4.06 as=6.09 pd=29.16 ps=43.74 nrd=0.0104 nrs=0.0104 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 2 0 {name=l52 lab=RT}
C {lab_pin.sym} 500 520 0 0 {name=l53 lab=VBPC}
C {lab_pin.sym} 540 550 2 0 {name=l54 lab=TAIL}
C {lab_pin.sym} 540 520 2 0 {name=l55 lab=VDDA}
T {tail cascode, keeps the 2:1 ratio} 460 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 520 0 0 {name=M15 L=1.5 W=30 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 490 2 0 {name=l56 lab=TAIL}
C {lab_pin.sym} 1020 520 0 0 {name=l57 lab=INP}
C {lab_pin.sym} 1060 550 2 0 {name=l58 lab=FN}
C {lab_pin.sym} 1060 520 2 0 {name=l59 lab=TAIL}
T {gm 67 uS, UGB 26 MHz, L=1.5 for gain} 980 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 520 0 0 {name=M16 L=1.5 W=30 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 490 2 0 {name=l60 lab=TAIL}
C {lab_pin.sym} 1540 520 0 0 {name=l61 lab=INN}
C {lab_pin.sym} 1580 550 2 0 {name=l62 lab=FP}
C {lab_pin.sym} 1580 520 2 0 {name=l63 lab=TAIL}
T {input pair, weak inversion at 5 uA} 1500 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M17 L=4 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 2 0 {name=l64 lab=FN}
C {lab_pin.sym} -20 780 0 0 {name=l65 lab=VBN}
C {lab_pin.sym} 20 810 2 0 {name=l66 lab=VSS}
C {lab_pin.sym} 20 780 2 0 {name=l67 lab=VSS}
T {folding sink, 12 uA, L=4 for gain} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=M18 L=4 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 750 2 0 {name=l68 lab=FP}
C {lab_pin.sym} 500 780 0 0 {name=l69 lab=VBN}
C {lab_pin.sym} 540 810 2 0 {name=l70 lab=VSS}
C {lab_pin.sym} 540 780 2 0 {name=l71 lab=VSS}
T {folding sink, 12 uA} 460 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=M19 L=1 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 750 2 0 {name=l72 lab=OUTN}
C {lab_pin.sym} 1020 780 0 0 {name=l73 lab=VBNC}
C {lab_pin.sym} 1060 810 2 0 {name=l74 lab=FN}
C {lab_pin.sym} 1060 780 2 0 {name=l75 lab=VSS}
T {NMOS cascode, 7 uA} 980 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 780 0 0 {name=M20 L=1 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 750 2 0 {name=l76 lab=OUTP}
C {lab_pin.sym} 1540 780 0 0 {name=l77 lab=VBNC}
C {lab_pin.sym} 1580 810 2 0 {name=l78 lab=FP}
C {lab_pin.sym} 1580 780 2 0 {name=l79 lab=VSS}
T {NMOS cascode, 7 uA} 1500 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M21 L=1 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 2 0 {name=l80 lab=TN}
C {lab_pin.sym} -20 1040 0 0 {name=l81 lab=VBPC}
C {lab_pin.sym} 20 1070 2 0 {name=l82 lab=OUTN}
C {lab_pin.sym} 20 1040 2 0 {name=l83 lab=VDDA}
T {wide for swing to 1.15 V at 1.62 V} -60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1040 0 0 {name=M22 L=1 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1010 2 0 {name=l84 lab=TP}
C {lab_pin.sym} 500 1040 0 0 {name=l85 lab=VBPC}
C {lab_pin.sym} 540 1070 2 0 {name=l86 lab=OUTP}
C {lab_pin.sym} 540 1040 2 0 {name=l87 lab=VDDA}
T {PMOS cascode, 7 uA} 460 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1040 0 0 {name=M23 L=2 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1010 2 0 {name=l88 lab=VDDA}
C {lab_pin.sym} 1020 1040 0 0 {name=l89 lab=IB}
C {lab_pin.sym} 1060 1070 2 0 {name=l90 lab=TN}
C {lab_pin.sym} 1060 1040 2 0 {name=l91 lab=VDDA}
T {10 uA: 7 to the output, 3 to the CMFB} 980 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1040 0 0 {name=M24 L=2 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1010 2 0 {name=l92 lab=VDDA}
C {lab_pin.sym} 1540 1040 0 0 {name=l93 lab=IB}
C {lab_pin.sym} 1580 1070 2 0 {name=l94 lab=TP}
C {lab_pin.sym} 1580 1040 2 0 {name=l95 lab=VDDA}
T {top source, 10 uA} 1500 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M25 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 2 0 {name=l96 lab=TP}
C {lab_pin.sym} -20 1300 0 0 {name=l97 lab=OUTP}
C {lab_pin.sym} 20 1330 2 0 {name=l98 lab=CA}
C {lab_pin.sym} 20 1300 2 0 {name=l99 lab=VSS}
T {half of the OUTP sense to each top node} -60 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1300 0 0 {name=M26 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1270 2 0 {name=l100 lab=TN}
C {lab_pin.sym} 500 1300 0 0 {name=l101 lab=OUTP}
C {lab_pin.sym} 540 1330 2 0 {name=l102 lab=CA}
C {lab_pin.sym} 540 1300 2 0 {name=l103 lab=VSS}
T {OUTP sense, other half} 460 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=M27 L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1270 2 0 {name=l104 lab=VDDA}
C {lab_pin.sym} 1020 1300 0 0 {name=l105 lab=VCMO}
C {lab_pin.sym} 1060 1330 2 0 {name=l106 lab=CAR}
C {lab_pin.sym} 1060 1300 2 0 {name=l107 lab=VSS}
T {VCMO side, matches M25 and M26} 980 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1300 0 0 {name=M28 L=4 W=12 nf=3 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1270 2 0 {name=l108 lab=CA}
C {lab_pin.sym} 1540 1300 0 0 {name=l109 lab=VBN}
C {lab_pin.sym} 1580 1330 2 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1580 1300 2 0 {name=l111 lab=VSS}
T {CMFB tail, 3 uA} 1500 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1300 0 0 {name=M29 L=4 W=12 nf=3 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1270 2 0 {name=l112 lab=CAR}
C {lab_pin.sym} 2060 1300 0 0 {name=l113 lab=VBN}
C {lab_pin.sym} 2100 1330 2 0 {name=l114 lab=VSS}
C {lab_pin.sym} 2100 1300 2 0 {name=l115 lab=VSS}
T {CMFB tail, 3 uA} 2020 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 1300 0 0 {name=R1 L=75 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 1270 0 0 {name=l116 lab=CA}
C {lab_pin.sym} 2600 1330 0 0 {name=l117 lab=CAR}
C {lab_pin.sym} 2580 1300 0 0 {name=l118 lab=VSS}
T {76 kOhm, linear to about 0.3 V} 2540 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=M30 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 2 0 {name=l119 lab=TP}
C {lab_pin.sym} -20 1560 0 0 {name=l120 lab=OUTN}
C {lab_pin.sym} 20 1590 2 0 {name=l121 lab=CB}
C {lab_pin.sym} 20 1560 2 0 {name=l122 lab=VSS}
T {half of the OUTN sense to each top node} -60 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1560 0 0 {name=M31 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1530 2 0 {name=l123 lab=TN}
C {lab_pin.sym} 500 1560 0 0 {name=l124 lab=OUTN}
C {lab_pin.sym} 540 1590 2 0 {name=l125 lab=CB}
C {lab_pin.sym} 540 1560 2 0 {name=l126 lab=VSS}
T {OUTN sense, other half} 460 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1560 0 0 {name=M32 L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1530 2 0 {name=l127 lab=VDDA}
C {lab_pin.sym} 1020 1560 0 0 {name=l128 lab=VCMO}
C {lab_pin.sym} 1060 1590 2 0 {name=l129 lab=CBR}
C {lab_pin.sym} 1060 1560 2 0 {name=l130 lab=VSS}
T {VCMO side, matches M30 and M31} 980 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1560 0 0 {name=M33 L=4 W=12 nf=3 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1530 2 0 {name=l131 lab=CB}
C {lab_pin.sym} 1540 1560 0 0 {name=l132 lab=VBN}
C {lab_pin.sym} 1580 1590 2 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1580 1560 2 0 {name=l134 lab=VSS}
T {CMFB tail, 3 uA} 1500 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1560 0 0 {name=M34 L=4 W=12 nf=3 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1530 2 0 {name=l135 lab=CBR}
C {lab_pin.sym} 2060 1560 0 0 {name=l136 lab=VBN}
C {lab_pin.sym} 2100 1590 2 0 {name=l137 lab=VSS}
C {lab_pin.sym} 2100 1560 2 0 {name=l138 lab=VSS}
T {CMFB tail, 3 uA} 2020 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 1560 0 0 {name=R2 L=75 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 1530 0 0 {name=l139 lab=CB}
C {lab_pin.sym} 2600 1590 0 0 {name=l140 lab=CBR}
C {lab_pin.sym} 2580 1560 0 0 {name=l141 lab=VSS}
T {76 kOhm degeneration} 2540 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1870 0 0 {name=M35 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1840 2 0 {name=l146 lab=VBN}
C {lab_pin.sym} 420 1870 0 0 {name=l147 lab=PD}
C {lab_pin.sym} 460 1900 2 0 {name=l148 lab=VSS}
C {lab_pin.sym} 460 1870 2 0 {name=l149 lab=VSS}
T {VBN to VSS in PD, small with L=0.5 for low leakage} 500 1860 0 0 0.2 0.2 {}
C {ipin.sym} -400 320 0 0 {name=p9 lab=PD sim_pinnumber=9}
