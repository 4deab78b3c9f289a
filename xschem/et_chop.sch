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
C {iopin.sym} -400 150 0 0 {name=p6 lab=OUTP sim_pinnumber=6}
C {iopin.sym} -400 180 0 0 {name=p7 lab=OUTN sim_pinnumber=7}
T {straight when CHOP is low, crossed when high; CHOP is static during a conversion} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINVP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {static select, minimum size} 30 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MINVN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MBUFP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=CHOPQ}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {local copy, equal edges to both gates} 550 40 0 0 0.15 0.15 {}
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
C {lab_pin.sym} -20 500 0 0 {name=l34 sig_type=std_logic lab=CHOPQ}
C {lab_pin.sym} 20 530 0 0 {name=l35 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 500 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {crossed paths mirror the straight ones} 30 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 500 0 0 {name=MCRPP L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 530 0 0 {name=l37 sig_type=std_logic lab=INN}
C {lab_pin.sym} 240 500 0 0 {name=l38 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} 280 470 0 0 {name=l39 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 500 0 0 {name=l40 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 500 0 0 {name=MCRNN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 470 0 0 {name=l41 sig_type=std_logic lab=INP}
C {lab_pin.sym} 500 500 0 0 {name=l42 sig_type=std_logic lab=CHOPQ}
C {lab_pin.sym} 540 530 0 0 {name=l43 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 540 500 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 500 0 0 {name=MCRNP L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 530 0 0 {name=l45 sig_type=std_logic lab=INP}
C {lab_pin.sym} 760 500 0 0 {name=l46 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} 800 470 0 0 {name=l47 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 500 0 0 {name=l48 sig_type=std_logic lab=VDDA}
