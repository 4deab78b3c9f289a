v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA sim_pinnumber=1}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -400 60 0 0 {name=p3 lab=UP sim_pinnumber=3}
C {iopin.sym} -400 90 0 0 {name=p4 lab=UN sim_pinnumber=4}
C {iopin.sym} -400 120 0 0 {name=p5 lab=V1P sim_pinnumber=5}
C {iopin.sym} -400 150 0 0 {name=p6 lab=V1N sim_pinnumber=6}
C {iopin.sym} -400 180 0 0 {name=p7 lab=V2P sim_pinnumber=7}
C {iopin.sym} -400 210 0 0 {name=p8 lab=V2N sim_pinnumber=8}
C {iopin.sym} -400 240 0 0 {name=p9 lab=VCMO sim_pinnumber=9}
C {iopin.sym} -400 270 0 0 {name=p10 lab=VCMC sim_pinnumber=10}
C {ipin.sym} -400 300 0 0 {name=p11 lab=P1D sim_pinnumber=11}
C {ipin.sym} -400 330 0 0 {name=p12 lab=P1DB sim_pinnumber=12}
C {ipin.sym} -400 360 0 0 {name=p13 lab=P2 sim_pinnumber=13}
C {ipin.sym} -400 390 0 0 {name=p14 lab=P2D sim_pinnumber=14}
C {ipin.sym} -400 420 0 0 {name=p15 lab=P2DB sim_pinnumber=15}
C {iopin.sym} -400 450 0 0 {name=p16 lab=OUTP sim_pinnumber=16}
C {iopin.sym} -400 480 0 0 {name=p17 lab=OUTN sim_pinnumber=17}
T {phase 2: bottoms at VCMO, tops at VCMC; phase 1: bottoms on u, v1, v2, so each top moves by the weighted sum} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CB0P model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=BB0P}
T {b0 60 fF} 30 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=CB0N model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=BB0N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CA1P model=cap_mim_m3_1 W=6.56 L=6.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=BA1P}
T {a1 90 fF} 550 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=CA1N model=cap_mim_m3_1 W=6.56 L=6.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 780 30 0 0 {name=l8 sig_type=std_logic lab=BA1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CA2P model=cap_mim_m3_1 W=8.79 L=8.79 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1040 30 0 0 {name=l10 sig_type=std_logic lab=BA2P}
T {a2 160 fF} 1070 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CA2N model=cap_mim_m3_1 W=8.79 L=8.79 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l11 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1300 30 0 0 {name=l12 sig_type=std_logic lab=BA2N}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MSB0PN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 sig_type=std_logic lab=UP}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 20 330 0 0 {name=l15 sig_type=std_logic lab=BB0P}
C {lab_pin.sym} 20 300 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {LVT gate, 100 fF settles in ns} 30 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 300 0 0 {name=MSB0PP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l17 sig_type=std_logic lab=UP}
C {lab_pin.sym} 240 300 0 0 {name=l18 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 280 270 0 0 {name=l19 sig_type=std_logic lab=BB0P}
C {lab_pin.sym} 280 300 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 300 0 0 {name=MRB0PN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l21 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 500 300 0 0 {name=l22 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 540 330 0 0 {name=l23 sig_type=std_logic lab=BB0P}
C {lab_pin.sym} 540 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {bottom reset to VCMO} 550 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 300 0 0 {name=MRB0PP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 330 0 0 {name=l25 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 760 300 0 0 {name=l26 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 800 270 0 0 {name=l27 sig_type=std_logic lab=BB0P}
C {lab_pin.sym} 800 300 0 0 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 300 0 0 {name=MSB0NN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=l29 sig_type=std_logic lab=UN}
C {lab_pin.sym} 1020 300 0 0 {name=l30 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 1060 330 0 0 {name=l31 sig_type=std_logic lab=BB0N}
C {lab_pin.sym} 1060 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 300 0 0 {name=MSB0NP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l33 sig_type=std_logic lab=UN}
C {lab_pin.sym} 1280 300 0 0 {name=l34 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 1320 270 0 0 {name=l35 sig_type=std_logic lab=BB0N}
C {lab_pin.sym} 1320 300 0 0 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MRB0NN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l37 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} -20 500 0 0 {name=l38 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 20 530 0 0 {name=l39 sig_type=std_logic lab=BB0N}
C {lab_pin.sym} 20 500 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 500 0 0 {name=MRB0NP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 530 0 0 {name=l41 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 240 500 0 0 {name=l42 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 280 470 0 0 {name=l43 sig_type=std_logic lab=BB0N}
C {lab_pin.sym} 280 500 0 0 {name=l44 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 500 0 0 {name=MSA1PN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 470 0 0 {name=l45 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 500 500 0 0 {name=l46 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 540 530 0 0 {name=l47 sig_type=std_logic lab=BA1P}
C {lab_pin.sym} 540 500 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 500 0 0 {name=MSA1PP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 530 0 0 {name=l49 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 760 500 0 0 {name=l50 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 800 470 0 0 {name=l51 sig_type=std_logic lab=BA1P}
C {lab_pin.sym} 800 500 0 0 {name=l52 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 500 0 0 {name=MRA1PN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 470 0 0 {name=l53 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1020 500 0 0 {name=l54 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1060 530 0 0 {name=l55 sig_type=std_logic lab=BA1P}
C {lab_pin.sym} 1060 500 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 500 0 0 {name=MRA1PP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 530 0 0 {name=l57 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1280 500 0 0 {name=l58 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1320 470 0 0 {name=l59 sig_type=std_logic lab=BA1P}
C {lab_pin.sym} 1320 500 0 0 {name=l60 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MSA1NN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l61 sig_type=std_logic lab=V1N}
C {lab_pin.sym} -20 700 0 0 {name=l62 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 20 730 0 0 {name=l63 sig_type=std_logic lab=BA1N}
C {lab_pin.sym} 20 700 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 700 0 0 {name=MSA1NP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 730 0 0 {name=l65 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 240 700 0 0 {name=l66 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 280 670 0 0 {name=l67 sig_type=std_logic lab=BA1N}
C {lab_pin.sym} 280 700 0 0 {name=l68 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 700 0 0 {name=MRA1NN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 670 0 0 {name=l69 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 500 700 0 0 {name=l70 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 540 730 0 0 {name=l71 sig_type=std_logic lab=BA1N}
C {lab_pin.sym} 540 700 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 700 0 0 {name=MRA1NP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 730 0 0 {name=l73 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 760 700 0 0 {name=l74 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 800 670 0 0 {name=l75 sig_type=std_logic lab=BA1N}
C {lab_pin.sym} 800 700 0 0 {name=l76 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 700 0 0 {name=MSA2PN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 670 0 0 {name=l77 sig_type=std_logic lab=V2P}
C {lab_pin.sym} 1020 700 0 0 {name=l78 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 1060 730 0 0 {name=l79 sig_type=std_logic lab=BA2P}
C {lab_pin.sym} 1060 700 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 700 0 0 {name=MSA2PP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 730 0 0 {name=l81 sig_type=std_logic lab=V2P}
C {lab_pin.sym} 1280 700 0 0 {name=l82 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 1320 670 0 0 {name=l83 sig_type=std_logic lab=BA2P}
C {lab_pin.sym} 1320 700 0 0 {name=l84 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MRA2PN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l85 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} -20 900 0 0 {name=l86 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 20 930 0 0 {name=l87 sig_type=std_logic lab=BA2P}
C {lab_pin.sym} 20 900 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 900 0 0 {name=MRA2PP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 930 0 0 {name=l89 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 240 900 0 0 {name=l90 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 280 870 0 0 {name=l91 sig_type=std_logic lab=BA2P}
C {lab_pin.sym} 280 900 0 0 {name=l92 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 900 0 0 {name=MSA2NN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l93 sig_type=std_logic lab=V2N}
C {lab_pin.sym} 500 900 0 0 {name=l94 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 540 930 0 0 {name=l95 sig_type=std_logic lab=BA2N}
C {lab_pin.sym} 540 900 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 900 0 0 {name=MSA2NP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l97 sig_type=std_logic lab=V2N}
C {lab_pin.sym} 760 900 0 0 {name=l98 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 800 870 0 0 {name=l99 sig_type=std_logic lab=BA2N}
C {lab_pin.sym} 800 900 0 0 {name=l100 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 900 0 0 {name=MRA2NN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l101 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1020 900 0 0 {name=l102 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1060 930 0 0 {name=l103 sig_type=std_logic lab=BA2N}
C {lab_pin.sym} 1060 900 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 900 0 0 {name=MRA2NP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 930 0 0 {name=l105 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1280 900 0 0 {name=l106 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1320 870 0 0 {name=l107 sig_type=std_logic lab=BA2N}
C {lab_pin.sym} 1320 900 0 0 {name=l108 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MTRP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l109 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 1200 0 0 {name=l110 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 1230 0 0 {name=l111 sig_type=std_logic lab=VCMC}
C {lab_pin.sym} 20 1200 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {top reset after the decision} 30 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=MTRN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l113 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 240 1200 0 0 {name=l114 sig_type=std_logic lab=P2}
C {lab_pin.sym} 280 1230 0 0 {name=l115 sig_type=std_logic lab=VCMC}
C {lab_pin.sym} 280 1200 0 0 {name=l116 sig_type=std_logic lab=VSS}
