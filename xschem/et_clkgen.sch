v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDD sim_pinnumber=1}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -400 60 0 0 {name=p3 lab=CLK sim_pinnumber=3}
C {ipin.sym} -400 90 0 0 {name=p4 lab=D sim_pinnumber=4}
C {ipin.sym} -400 120 0 0 {name=p5 lab=DB sim_pinnumber=5}
C {ipin.sym} -400 150 0 0 {name=p6 lab=RST sim_pinnumber=6}
C {ipin.sym} -400 180 0 0 {name=p7 lab=PD sim_pinnumber=7}
C {opin.sym} -400 210 0 0 {name=p8 lab=P1 sim_pinnumber=8}
C {opin.sym} -400 240 0 0 {name=p9 lab=P1B sim_pinnumber=9}
C {opin.sym} -400 270 0 0 {name=p10 lab=P1D sim_pinnumber=10}
C {opin.sym} -400 300 0 0 {name=p11 lab=P1DB sim_pinnumber=11}
C {opin.sym} -400 330 0 0 {name=p12 lab=P2 sim_pinnumber=12}
C {opin.sym} -400 360 0 0 {name=p13 lab=P2B sim_pinnumber=13}
C {opin.sym} -400 390 0 0 {name=p14 lab=P2D sim_pinnumber=14}
C {opin.sym} -400 420 0 0 {name=p15 lab=P2DB sim_pinnumber=15}
C {opin.sym} -400 450 0 0 {name=p16 lab=P2DP sim_pinnumber=16}
C {opin.sym} -400 480 0 0 {name=p17 lab=P2DPB sim_pinnumber=17}
C {opin.sym} -400 510 0 0 {name=p18 lab=P2DN sim_pinnumber=18}
C {opin.sym} -400 540 0 0 {name=p19 lab=P2DNB sim_pinnumber=19}
C {opin.sym} -400 570 0 0 {name=p20 lab=LATCH sim_pinnumber=20}
C {opin.sym} -400 600 0 0 {name=p21 lab=RSTI sim_pinnumber=21}
C {opin.sym} -400 630 0 0 {name=p22 lab=RSTIB sim_pinnumber=22}
T {non-overlapping phases: each phase starts only after the other's delayed copy has fallen and a further gap} 0 -160 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_2.sym} 0 0 0 0 {name=xclkb VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -60 20 0 0 {name=l81 sig_type=std_logic lab=PDI}
T {CLK stops here in PD} 30 40 0 0 0.15 0.15 {}
C {sky130_stdcells/nor3_1.sym} 260 0 0 0 {name=xn1 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 200 -40 0 0 {name=l3 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 200 0 0 0 {name=l4 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 200 40 0 0 {name=l82 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 320 0 0 0 {name=l5 sig_type=std_logic lab=NA}
T {phase 1 waits for P2D plus the gap} 290 40 0 0 0.15 0.15 {}
C {sky130_stdcells/nor3_1.sym} 520 0 0 0 {name=xn2 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 -40 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 460 0 0 0 {name=l7 sig_type=std_logic lab=FB1}
C {lab_pin.sym} 460 40 0 0 {name=l83 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=NB}
T {phase 2 waits for P1D plus the gap} 550 40 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 0 300 0 0 {name=xd1a VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 300 0 0 {name=l9 sig_type=std_logic lab=NA}
C {lab_pin.sym} 40 300 0 0 {name=l10 sig_type=std_logic lab=d1a}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 300 0 0 {name=Rd1 L=53 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 270 0 0 {name=l11 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 260 330 0 0 {name=l12 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 240 300 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {50 kOhm x 100 fF: P1D falls 3.5 ns after P1, 2 ns or more at ff_hot} 290 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 300 0 0 {name=Cd1 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l14 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 520 330 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 780 300 0 0 {name=xd1b VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 300 0 0 {name=l16 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 820 300 0 0 {name=l17 sig_type=std_logic lab=NAD}
C {sky130_stdcells/inv_1.sym} 0 600 0 0 {name=xg1a VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 600 0 0 {name=l18 sig_type=std_logic lab=NAD}
C {lab_pin.sym} 40 600 0 0 {name=l19 sig_type=std_logic lab=g1a}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 600 0 0 {name=Rg1 L=107 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 570 0 0 {name=l20 sig_type=std_logic lab=g1a}
C {lab_pin.sym} 260 630 0 0 {name=l21 sig_type=std_logic lab=g1r}
C {lab_pin.sym} 240 600 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {100 kOhm x 116 fF: 8 ns gap before phase 2, 5 ns or more at ff_hot} 290 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 600 0 0 {name=Cg1 model=cap_mim_m3_1 W=7.47 L=7.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l23 sig_type=std_logic lab=g1r}
C {lab_pin.sym} 520 630 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 780 600 0 0 {name=xg1b VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 600 0 0 {name=l25 sig_type=std_logic lab=g1r}
C {lab_pin.sym} 820 600 0 0 {name=l26 sig_type=std_logic lab=FB1}
C {sky130_stdcells/inv_1.sym} 0 900 0 0 {name=xd2a VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 900 0 0 {name=l27 sig_type=std_logic lab=NB}
C {lab_pin.sym} 40 900 0 0 {name=l28 sig_type=std_logic lab=d2a}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 900 0 0 {name=Rd2 L=53 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 870 0 0 {name=l29 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 260 930 0 0 {name=l30 sig_type=std_logic lab=d2r}
C {lab_pin.sym} 240 900 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {P2D 3.5 ns after P2} 290 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 900 0 0 {name=Cd2 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l32 sig_type=std_logic lab=d2r}
C {lab_pin.sym} 520 930 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 780 900 0 0 {name=xd2b VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 900 0 0 {name=l34 sig_type=std_logic lab=d2r}
C {lab_pin.sym} 820 900 0 0 {name=l35 sig_type=std_logic lab=NBD}
C {sky130_stdcells/inv_1.sym} 0 1200 0 0 {name=xg2a VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1200 0 0 {name=l36 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 40 1200 0 0 {name=l37 sig_type=std_logic lab=g2a}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1200 0 0 {name=Rg2 L=107 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 1170 0 0 {name=l38 sig_type=std_logic lab=g2a}
C {lab_pin.sym} 260 1230 0 0 {name=l39 sig_type=std_logic lab=g2r}
C {lab_pin.sym} 240 1200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {8 ns gap before phase 1} 290 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1200 0 0 {name=Cg2 model=cap_mim_m3_1 W=7.47 L=7.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l41 sig_type=std_logic lab=g2r}
C {lab_pin.sym} 520 1230 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 780 1200 0 0 {name=xg2b VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 1200 0 0 {name=l43 sig_type=std_logic lab=g2r}
C {lab_pin.sym} 820 1200 0 0 {name=l44 sig_type=std_logic lab=FB2}
C {sky130_stdcells/buf_4.sym} 0 1500 0 0 {name=xp1 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1500 0 0 {name=l45 sig_type=std_logic lab=NA}
C {lab_pin.sym} 40 1500 0 0 {name=l46 sig_type=std_logic lab=P1}
T {drives every top-plate switch} 30 1540 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_4.sym} 260 1500 0 0 {name=xp1b VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 220 1500 0 0 {name=l47 sig_type=std_logic lab=NA}
C {lab_pin.sym} 300 1500 0 0 {name=l48 sig_type=std_logic lab=P1B}
C {sky130_stdcells/buf_4.sym} 520 1500 0 0 {name=xp1d VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 1500 0 0 {name=l49 sig_type=std_logic lab=NAD}
C {lab_pin.sym} 560 1500 0 0 {name=l50 sig_type=std_logic lab=P1D}
T {drives the bottom-plate gates} 550 1540 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_4.sym} 780 1500 0 0 {name=xp1db VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 1500 0 0 {name=l51 sig_type=std_logic lab=NAD}
C {lab_pin.sym} 820 1500 0 0 {name=l52 sig_type=std_logic lab=P1DB}
C {sky130_stdcells/buf_4.sym} 1040 1500 0 0 {name=xp2 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1000 1500 0 0 {name=l53 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1080 1500 0 0 {name=l54 sig_type=std_logic lab=P2}
C {sky130_stdcells/inv_4.sym} 1300 1500 0 0 {name=xp2b VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 1500 0 0 {name=l55 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1340 1500 0 0 {name=l56 sig_type=std_logic lab=P2B}
C {sky130_stdcells/buf_4.sym} 0 1800 0 0 {name=xp2d VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1800 0 0 {name=l57 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 40 1800 0 0 {name=l58 sig_type=std_logic lab=P2D}
C {sky130_stdcells/inv_4.sym} 260 1800 0 0 {name=xp2db VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 220 1800 0 0 {name=l59 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 300 1800 0 0 {name=l60 sig_type=std_logic lab=P2DB}
C {sky130_stdcells/and2_2.sym} 520 1800 0 0 {name=xdp VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1780 0 0 {name=l61 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 460 1820 0 0 {name=l62 sig_type=std_logic lab=D}
C {lab_pin.sym} 580 1800 0 0 {name=l63 sig_type=std_logic lab=P2DP}
T {DAC gating by the held decision} 550 1840 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_2.sym} 780 1800 0 0 {name=xdpb VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 720 1780 0 0 {name=l64 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 720 1820 0 0 {name=l65 sig_type=std_logic lab=D}
C {lab_pin.sym} 840 1800 0 0 {name=l66 sig_type=std_logic lab=P2DPB}
C {sky130_stdcells/and2_2.sym} 1040 1800 0 0 {name=xdn VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 980 1780 0 0 {name=l67 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 980 1820 0 0 {name=l68 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1100 1800 0 0 {name=l69 sig_type=std_logic lab=P2DN}
C {sky130_stdcells/nand2_2.sym} 1300 1800 0 0 {name=xdnb VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1240 1780 0 0 {name=l70 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 1240 1820 0 0 {name=l71 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1360 1800 0 0 {name=l72 sig_type=std_logic lab=P2DNB}
C {sky130_stdcells/nor3_1.sym} 0 2100 0 0 {name=xlat VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 2060 0 0 {name=l73 sig_type=std_logic lab=NA}
C {lab_pin.sym} -60 2100 0 0 {name=l74 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -60 2140 0 0 {name=l75 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 60 2100 0 0 {name=l76 sig_type=std_logic lab=LATCH}
T {comparator window: from the fall of P1 to the fall of P1D} 30 2140 0 0 0.15 0.15 {}
C {sky130_stdcells/or2_2.sym} 260 2100 0 0 {name=xrst VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 200 2080 0 0 {name=l77 sig_type=std_logic lab=RST}
C {lab_pin.sym} 200 2120 0 0 {name=l84 sig_type=std_logic lab=PDI}
T {the integrators stay in reset through PD} 290 2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2100 0 0 {name=l78 sig_type=std_logic lab=RSTI}
C {sky130_stdcells/nor2_2.sym} 520 2100 0 0 {name=xrstb VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 2080 0 0 {name=l79 sig_type=std_logic lab=RST}
C {lab_pin.sym} 460 2120 0 0 {name=l85 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 580 2100 0 0 {name=l80 sig_type=std_logic lab=RSTIB}
C {sky130_stdcells/buf_2.sym} 0 2400 0 0 {name=xpd VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 2400 0 0 {name=l86 sig_type=std_logic lab=PD}
C {lab_pin.sym} 40 2400 0 0 {name=l87 sig_type=std_logic lab=PDI}
T {to the gates above and the analog cells' clamps} 30 2440 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 260 2400 0 0 {name=xpdb VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 220 2400 0 0 {name=l88 sig_type=std_logic lab=PD}
C {lab_pin.sym} 300 2400 0 0 {name=l89 sig_type=std_logic lab=PDIB}
C {opin.sym} -400 660 0 0 {name=p23 lab=PDI sim_pinnumber=23}
C {opin.sym} -400 690 0 0 {name=p24 lab=PDIB sim_pinnumber=24}
