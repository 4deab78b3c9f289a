* written for the capacitor-reading tests: round sizes with known values
.subckt et_int1_sc a b
XCSP tp bp sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
XCSN tn bn sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
XCIP s on sky130_fd_pr__cap_mim_m3_1 W=19.85 L=9.85 MF=1 m=1
XCIN s op sky130_fd_pr__cap_mim_m3_1 W=19.85 L=9.85 MF=1 m=1
XCBP x tp sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCFP0 x f sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCFP1 x f sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCFP2 x f sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCFP3 x f sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCFP4 x f sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCFP5 x f sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCFP6 x f sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCFP7 x f sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCFP8 x f sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCFP9 x f sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCFP10 x f sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCFP11 x f sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCFP12 x f sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCFP13 x f sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCFP14 x f sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCFP15 x f sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP0_0 x g0 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP1_0 x g1 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP1_1 x g1 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP2_0 x g2 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP2_1 x g2 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP2_2 x g2 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP2_3 x g2 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP3_0 x g3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP3_1 x g3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP3_2 x g3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP3_3 x g3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP3_4 x g3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP3_5 x g3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP3_6 x g3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP3_7 x g3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP4_0 x g4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP4_1 x g4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP4_2 x g4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP4_3 x g4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP4_4 x g4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP4_5 x g4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP4_6 x g4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP4_7 x g4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP4_8 x g4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP4_9 x g4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP4_10 x g4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP4_11 x g4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP4_12 x g4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP4_13 x g4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP4_14 x g4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XCGP4_15 x g4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
XMR x p1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
.subckt et_int2_sc a b
XCS2P tp bp sky130_fd_pr__cap_mim_m3_1 W=2.35 L=2.35 MF=1 m=1
XCS2N tn bn sky130_fd_pr__cap_mim_m3_1 W=2.35 L=2.35 MF=1 m=1
XCI2P s on sky130_fd_pr__cap_mim_m3_1 W=9.85 L=4.85 MF=1 m=1
XCI2N s op sky130_fd_pr__cap_mim_m3_1 W=9.85 L=4.85 MF=1 m=1
.ends
.subckt et_adder a b
XCB0P o b0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCB0N o b0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCA1P o a1 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=4.85 MF=1 m=1
XCA1N o a1 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=4.85 MF=1 m=1
XCA2P o a2 sky130_fd_pr__cap_mim_m3_1 W=14.85 L=4.85 MF=1 m=1
XCA2N o a2 sky130_fd_pr__cap_mim_m3_1 W=14.85 L=4.85 MF=1 m=1
.ends
