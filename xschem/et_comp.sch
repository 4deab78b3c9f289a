v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA sim_pinnumber=1}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -400 60 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {ipin.sym} -400 90 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {ipin.sym} -400 120 0 0 {name=p5 lab=LATCH sim_pinnumber=5}
C {opin.sym} -400 150 0 0 {name=p6 lab=D sim_pinnumber=6}
C {opin.sym} -400 180 0 0 {name=p7 lab=DB sim_pinnumber=7}
T {StrongARM with a PMOS pair for the adder's 0.55 V common mode; nodes rest low while LATCH is low} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MLIP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {local clock inverter} 30 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MLIN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MTAIL L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {tail switch, 1 mV decided in ns at ss_cold} 550 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MINP L=0.35 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 sig_type=std_logic lab=XP}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=TAIL}
T {LVT pair at 0.55 V} 810 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MINN L=0.35 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MCPA L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l21 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 20 270 0 0 {name=l23 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {cross-coupled pair, regeneration} 30 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 300 0 0 {name=MCPB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l25 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 240 300 0 0 {name=l26 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 280 270 0 0 {name=l27 sig_type=std_logic lab=XN}
C {lab_pin.sym} 280 300 0 0 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MCNA L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l29 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 500 300 0 0 {name=l30 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 540 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 300 0 0 {name=MCNB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l33 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 760 300 0 0 {name=l34 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 800 330 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MRXP L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l37 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 20 630 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {reset to VSS while LATCH is low} 30 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MRXN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l41 sig_type=std_logic lab=XN}
C {lab_pin.sym} 240 600 0 0 {name=l42 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 280 630 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MROA L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l45 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 500 600 0 0 {name=l46 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 540 630 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 600 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MROB L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l49 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 760 600 0 0 {name=l50 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 800 630 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {OUTB rises when INP is above INN; the NOR latch holds D through phase 2} 0 860 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 0 900 0 0 {name=xq VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 880 0 0 {name=l53 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} -60 920 0 0 {name=l54 sig_type=std_logic lab=DB}
C {lab_pin.sym} 60 900 0 0 {name=l55 sig_type=std_logic lab=D}
T {set-reset latch} 30 940 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 260 900 0 0 {name=xqb VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 200 880 0 0 {name=l56 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 200 920 0 0 {name=l57 sig_type=std_logic lab=D}
C {lab_pin.sym} 320 900 0 0 {name=l58 sig_type=std_logic lab=DB}
