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
C {ipin.sym} -400 120 0 0 {name=p5 lab=CHOP sim_pinnumber=5}
C {iopin.sym} -400 150 0 0 {name=p6 lab=OUTP sim_pinnumber=7}
C {iopin.sym} -400 180 0 0 {name=p7 lab=OUTN sim_pinnumber=8}
T {straight when CHOP is low, crossed when high; CHOP is static during a conversion} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINVP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=CHOPI}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {CHOP inverted for the crossed gates, minimum size} 30 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MINVN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=CHOPI}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MBUFP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=CHOPQ}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {straight P gate, the complement of CHOPB} 550 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MBUFN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=CHOPQ}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MSTPN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 sig_type=std_logic lab=INP}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} 20 330 0 0 {name=l19 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {LVT gate: 3.3 kOhm worst at ss_cold, against 10 kOhm} 30 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 300 0 0 {name=MSTPP L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l21 sig_type=std_logic lab=INP}
C {lab_pin.sym} 240 300 0 0 {name=l22 sig_type=std_logic lab=CHOPQ}
C {lab_pin.sym} 280 270 0 0 {name=l23 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 300 0 0 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 300 0 0 {name=MSTNN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l25 sig_type=std_logic lab=INN}
C {lab_pin.sym} 500 300 0 0 {name=l26 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} 540 330 0 0 {name=l27 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 540 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {same as the straight P gate, so both paths match} 550 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 300 0 0 {name=MSTNP L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 330 0 0 {name=l29 sig_type=std_logic lab=INN}
C {lab_pin.sym} 760 300 0 0 {name=l30 sig_type=std_logic lab=CHOPQ}
C {lab_pin.sym} 800 270 0 0 {name=l31 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 300 0 0 {name=l32 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MCRPN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l33 sig_type=std_logic lab=INN}
C {lab_pin.sym} -20 500 0 0 {name=l34 sig_type=std_logic lab=CROSS}
C {lab_pin.sym} 20 530 0 0 {name=l35 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 500 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {crossed paths mirror the straight ones} 30 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 500 0 0 {name=MCRPP L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 530 0 0 {name=l37 sig_type=std_logic lab=INN}
C {lab_pin.sym} 240 500 0 0 {name=l38 sig_type=std_logic lab=CROSSB}
C {lab_pin.sym} 280 470 0 0 {name=l39 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 500 0 0 {name=l40 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 500 0 0 {name=MCRNN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 470 0 0 {name=l41 sig_type=std_logic lab=INP}
C {lab_pin.sym} 500 500 0 0 {name=l42 sig_type=std_logic lab=CROSS}
C {lab_pin.sym} 540 530 0 0 {name=l43 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 540 500 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 500 0 0 {name=MCRNP L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 530 0 0 {name=l45 sig_type=std_logic lab=INP}
C {lab_pin.sym} 760 500 0 0 {name=l46 sig_type=std_logic lab=CROSSB}
C {lab_pin.sym} 800 470 0 0 {name=l47 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 500 0 0 {name=l48 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MSNP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 2 0 {name=l49 lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=l50 lab=CHOP}
C {lab_pin.sym} 20 -270 2 0 {name=l51 lab=sna}
C {lab_pin.sym} 20 -300 2 0 {name=l52 lab=VDDA}
T {NOR pull-up, twice the inverter's W for the series pair} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -300 0 0 {name=MSNP2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -330 2 0 {name=l53 lab=sna}
C {lab_pin.sym} 240 -300 0 0 {name=l54 lab=PD}
C {lab_pin.sym} 280 -270 2 0 {name=l55 lab=CHOPB}
C {lab_pin.sym} 280 -300 2 0 {name=l56 lab=VDDA}
T {series with MSNP1} 320 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=MSNN1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -330 2 0 {name=l57 lab=CHOPB}
C {lab_pin.sym} 500 -300 0 0 {name=l58 lab=CHOP}
C {lab_pin.sym} 540 -270 2 0 {name=l59 lab=VSS}
C {lab_pin.sym} 540 -300 2 0 {name=l60 lab=VSS}
T {minimum size, as MINVN} 580 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -300 0 0 {name=MSNN2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -330 2 0 {name=l61 lab=CHOPB}
C {lab_pin.sym} 760 -300 0 0 {name=l62 lab=PD}
C {lab_pin.sym} 800 -270 2 0 {name=l63 lab=VSS}
C {lab_pin.sym} 800 -300 2 0 {name=l64 lab=VSS}
T {all switches open in PD} 840 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MXNP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 2 0 {name=l65 lab=VDDA}
C {lab_pin.sym} -20 -600 0 0 {name=l66 lab=CHOPI}
C {lab_pin.sym} 20 -570 2 0 {name=l67 lab=xna}
C {lab_pin.sym} 20 -600 2 0 {name=l68 lab=VDDA}
T {as MSNP1} 60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -600 0 0 {name=MXNP2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -630 2 0 {name=l69 lab=xna}
C {lab_pin.sym} 240 -600 0 0 {name=l70 lab=PD}
C {lab_pin.sym} 280 -570 2 0 {name=l71 lab=CROSS}
C {lab_pin.sym} 280 -600 2 0 {name=l72 lab=VDDA}
T {as MSNP2} 320 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -600 0 0 {name=MXNN1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -630 2 0 {name=l73 lab=CROSS}
C {lab_pin.sym} 500 -600 0 0 {name=l74 lab=CHOPI}
C {lab_pin.sym} 540 -570 2 0 {name=l75 lab=VSS}
C {lab_pin.sym} 540 -600 2 0 {name=l76 lab=VSS}
T {as MSNN1} 580 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -600 0 0 {name=MXNN2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -630 2 0 {name=l77 lab=CROSS}
C {lab_pin.sym} 760 -600 0 0 {name=l78 lab=PD}
C {lab_pin.sym} 800 -570 2 0 {name=l79 lab=VSS}
C {lab_pin.sym} 800 -600 2 0 {name=l80 lab=VSS}
T {as MSNN2} 840 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -600 0 0 {name=MXBP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -630 2 0 {name=l81 lab=VDDA}
C {lab_pin.sym} 1020 -600 0 0 {name=l82 lab=CROSS}
C {lab_pin.sym} 1060 -570 2 0 {name=l83 lab=CROSSB}
C {lab_pin.sym} 1060 -600 2 0 {name=l84 lab=VDDA}
T {crossed P gate, as MBUFP} 1100 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -600 0 0 {name=MXBN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -630 2 0 {name=l85 lab=CROSSB}
C {lab_pin.sym} 1280 -600 0 0 {name=l86 lab=CROSS}
C {lab_pin.sym} 1320 -570 2 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1320 -600 2 0 {name=l88 lab=VSS}
T {as MBUFN} 1360 -610 0 0 0.2 0.2 {}
C {ipin.sym} -400 210 0 0 {name=p8 lab=PD sim_pinnumber=6}
