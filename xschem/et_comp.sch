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
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=LATCH1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {local clock, three inversions} 30 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MLIN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=LATCH1}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MLDP L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=LATCH2}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=LATCH1}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {long channel: the reset starts well after the latch inputs close} 550 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MLDN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=LATCH2}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=LATCH1}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MLBP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=LATCH2}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {drives the tail and the resets} 1070 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MLBN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=LATCH2}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MTAIL L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {tail switch, 1 mV decided in ns at ss_cold} 30 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 200 0 0 {name=MINP L=0.35 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l29 sig_type=std_logic lab=XP}
C {lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=INP}
C {lab_pin.sym} 280 170 0 0 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=TAIL}
T {LVT pair at 0.55 V} 290 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 200 0 0 {name=MINN L=0.35 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l33 sig_type=std_logic lab=XN}
C {lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 540 170 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 540 200 0 0 {name=l36 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MCPA L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l37 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} -20 500 0 0 {name=l38 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 20 470 0 0 {name=l39 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 500 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {cross-coupled pair, regeneration} 30 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 500 0 0 {name=MCPB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 530 0 0 {name=l41 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 240 500 0 0 {name=l42 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 280 470 0 0 {name=l43 sig_type=std_logic lab=XN}
C {lab_pin.sym} 280 500 0 0 {name=l44 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 520 500 0 0 {name=MCNA L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 470 0 0 {name=l45 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 500 500 0 0 {name=l46 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 540 530 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 500 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 500 0 0 {name=MCNB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l49 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 760 500 0 0 {name=l50 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 800 530 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 500 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MRXP L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l53 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 800 0 0 {name=l54 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 20 830 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {reset to VSS while LATCH is low} 30 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MRXN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l57 sig_type=std_logic lab=XN}
C {lab_pin.sym} 240 800 0 0 {name=l58 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 280 830 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 800 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MROA L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l61 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 500 800 0 0 {name=l62 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 540 830 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 800 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MROB L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l65 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 760 800 0 0 {name=l66 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 800 830 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 800 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {OUTB rises when INP is above INN; the latch takes the outputs only while LATCH is high} 0 1060 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 1100 0 0 {name=xs VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1080 0 0 {name=l69 sig_type=std_logic lab=OUTBB}
C {lab_pin.sym} -60 1120 0 0 {name=l70 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 60 1100 0 0 {name=l71 sig_type=std_logic lab=SB}
T {gated by LATCH: the reset glitch on the low output lands after LATCH falls} 30 1140 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 260 1100 0 0 {name=xr VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 200 1080 0 0 {name=l72 sig_type=std_logic lab=OUTAB}
C {lab_pin.sym} 200 1120 0 0 {name=l73 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 320 1100 0 0 {name=l74 sig_type=std_logic lab=RB}
C {sky130_stdcells/nand2_1.sym} 520 1100 0 0 {name=xq VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1080 0 0 {name=l75 sig_type=std_logic lab=SB}
C {lab_pin.sym} 460 1120 0 0 {name=l76 sig_type=std_logic lab=DB}
C {lab_pin.sym} 580 1100 0 0 {name=l77 sig_type=std_logic lab=D}
T {set-reset latch, holds D through phase 2 and the next phase 1} 550 1140 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 780 1100 0 0 {name=xqb VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 720 1080 0 0 {name=l78 sig_type=std_logic lab=RB}
C {lab_pin.sym} 720 1120 0 0 {name=l79 sig_type=std_logic lab=D}
C {lab_pin.sym} 840 1100 0 0 {name=l80 sig_type=std_logic lab=DB}
T {two inverters on each output: the latch's gate load changes with the held D, and unbuffered it gave the StrongARM a memory of its last decision larger than 0.1 mV} 0 1260 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 0 1300 0 0 {name=xbb1 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1300 0 0 {name=l81 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 40 1300 0 0 {name=l82 sig_type=std_logic lab=OUTB1}
C {sky130_stdcells/inv_1.sym} 260 1300 0 0 {name=xbb2 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 220 1300 0 0 {name=l83 sig_type=std_logic lab=OUTB1}
C {lab_pin.sym} 300 1300 0 0 {name=l84 sig_type=std_logic lab=OUTBB}
C {sky130_stdcells/inv_1.sym} 520 1300 0 0 {name=xba1 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 1300 0 0 {name=l85 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 560 1300 0 0 {name=l86 sig_type=std_logic lab=OUTA1}
C {sky130_stdcells/inv_1.sym} 780 1300 0 0 {name=xba2 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 1300 0 0 {name=l87 sig_type=std_logic lab=OUTA1}
C {lab_pin.sym} 820 1300 0 0 {name=l88 sig_type=std_logic lab=OUTAB}
