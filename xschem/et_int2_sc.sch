v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA sim_pinnumber=1}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -400 60 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {iopin.sym} -400 90 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {iopin.sym} -400 120 0 0 {name=p5 lab=VCMI sim_pinnumber=5}
C {iopin.sym} -400 150 0 0 {name=p6 lab=SUMP sim_pinnumber=6}
C {iopin.sym} -400 180 0 0 {name=p7 lab=SUMN sim_pinnumber=7}
C {iopin.sym} -400 210 0 0 {name=p8 lab=OUTP sim_pinnumber=8}
C {iopin.sym} -400 240 0 0 {name=p9 lab=OUTN sim_pinnumber=9}
C {ipin.sym} -400 270 0 0 {name=p10 lab=P1 sim_pinnumber=10}
C {ipin.sym} -400 300 0 0 {name=p11 lab=P1D sim_pinnumber=11}
C {ipin.sym} -400 330 0 0 {name=p12 lab=P1DB sim_pinnumber=12}
C {ipin.sym} -400 360 0 0 {name=p13 lab=P2 sim_pinnumber=13}
C {ipin.sym} -400 390 0 0 {name=p14 lab=P2D sim_pinnumber=14}
C {ipin.sym} -400 420 0 0 {name=p15 lab=P2DB sim_pinnumber=15}
C {ipin.sym} -400 450 0 0 {name=p16 lab=RST sim_pinnumber=16}
C {ipin.sym} -400 480 0 0 {name=p17 lab=RSTB sim_pinnumber=17}
T {Int2 samples v1 in phase 1 and integrates it in phase 2: v2 steps by c2 v1; the P-side charge lands on SUMN} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS2P model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=TP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=BP}
T {Cs2 150 fF: c2 = 0.15} 30 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=CS2N model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=TN}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CI2P model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=OUTN}
T {Ci2 1 pF} 550 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=CI2N model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l7 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 780 30 0 0 {name=l8 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MBIPN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=BP}
C {lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {LVT gate: 150 fF settles in a few ns} 30 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 300 0 0 {name=MBIPP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l13 sig_type=std_logic lab=INP}
C {lab_pin.sym} 240 300 0 0 {name=l14 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 280 270 0 0 {name=l15 sig_type=std_logic lab=BP}
C {lab_pin.sym} 280 300 0 0 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 300 0 0 {name=MBINN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l17 sig_type=std_logic lab=INN}
C {lab_pin.sym} 500 300 0 0 {name=l18 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 540 330 0 0 {name=l19 sig_type=std_logic lab=BN}
C {lab_pin.sym} 540 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 300 0 0 {name=MBINP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 330 0 0 {name=l21 sig_type=std_logic lab=INN}
C {lab_pin.sym} 760 300 0 0 {name=l22 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 800 270 0 0 {name=l23 sig_type=std_logic lab=BN}
C {lab_pin.sym} 800 300 0 0 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 300 0 0 {name=MBSHN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=l25 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1020 300 0 0 {name=l26 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1060 330 0 0 {name=l27 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1060 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {bottom plates shorted: no reference needed} 1070 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 300 0 0 {name=MBSHP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l29 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1280 300 0 0 {name=l30 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1320 270 0 0 {name=l31 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1320 300 0 0 {name=l32 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MTCP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 sig_type=std_logic lab=TP}
C {lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 630 0 0 {name=l35 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 600 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {top plate to VCMI, opens first} 30 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MTCN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l37 sig_type=std_logic lab=TN}
C {lab_pin.sym} 240 600 0 0 {name=l38 sig_type=std_logic lab=P1}
C {lab_pin.sym} 280 630 0 0 {name=l39 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 280 600 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MTSP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l41 sig_type=std_logic lab=TP}
C {lab_pin.sym} 500 600 0 0 {name=l42 sig_type=std_logic lab=P2}
C {lab_pin.sym} 540 630 0 0 {name=l43 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 540 600 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {to the summing node} 550 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MTSN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l45 sig_type=std_logic lab=TN}
C {lab_pin.sym} 760 600 0 0 {name=l46 sig_type=std_logic lab=P2}
C {lab_pin.sym} 800 630 0 0 {name=l47 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 800 600 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MRSP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l49 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -20 900 0 0 {name=l50 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 930 0 0 {name=l51 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 900 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {reset holds the summing nodes at VCMI} 30 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 900 0 0 {name=MRSN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 870 0 0 {name=l53 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 240 900 0 0 {name=l54 sig_type=std_logic lab=RST}
C {lab_pin.sym} 280 930 0 0 {name=l55 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 280 900 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 900 0 0 {name=MROUTN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l57 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 500 900 0 0 {name=l58 sig_type=std_logic lab=RST}
C {lab_pin.sym} 540 930 0 0 {name=l59 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 540 900 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {reset shorts the outputs; the CMFB keeps them at VCMO} 550 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 900 0 0 {name=MROUTP L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l61 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 760 900 0 0 {name=l62 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 800 870 0 0 {name=l63 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 900 0 0 {name=l64 sig_type=std_logic lab=VDDA}
