v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB L=1 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l0 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 -30 2 0 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 0 2 0 {name=l3 lab=VDDA}
T {IB diode, 10 uA, unit 5 uA a finger} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPBN L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 2 0 {name=l4 lab=vbn}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 420 -30 2 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 420 0 2 0 {name=l7 lab=VDDA}
T {5 uA into the NMOS unit diode} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNBN L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 2 0 {name=l8 lab=bnx}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 820 30 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} 820 0 2 0 {name=l11 lab=VSS}
T {NMOS unit, 5 uA, narrow and long: low sink gm and flicker} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNBNC L=0.5 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l12 lab=vbn}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vcn}
C {lab_pin.sym} 1220 30 2 0 {name=l14 lab=bnx}
C {lab_pin.sym} 1220 0 2 0 {name=l15 lab=VSS}
T {cascode so the unit sees the fold-node drop} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPCN L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 2 0 {name=l16 lab=vcn}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 1620 -30 2 0 {name=l18 lab=VDDA}
C {lab_pin.sym} 1620 0 2 0 {name=l19 lab=VDDA}
T {5 uA for the NMOS cascode bias} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNCNA L=0.5 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 2 0 {name=l20 lab=vcn}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=vcn}
C {lab_pin.sym} 2020 30 2 0 {name=l22 lab=kcn}
C {lab_pin.sym} 2020 0 2 0 {name=l23 lab=VSS}
T {cascode replica at a quarter of its current} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNCNB L=7 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 2 0 {name=l24 lab=kcn}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=vcn}
C {lab_pin.sym} 2420 30 2 0 {name=l26 lab=VSS}
C {lab_pin.sym} 2420 0 2 0 {name=l27 lab=VSS}
T {triode drop, sets the fold nodes near 0.45 V} 2340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNCP L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 2 0 {name=l28 lab=vcp}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 2820 30 2 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2820 0 2 0 {name=l31 lab=VSS}
T {5 uA for the PMOS cascode bias} 2740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPCPA L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 2 0 {name=l32 lab=vcp}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=vcp}
C {lab_pin.sym} 20 270 2 0 {name=l34 lab=kcp}
C {lab_pin.sym} 20 300 2 0 {name=l35 lab=VDDA}
T {cascode replica at a quarter of its current} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPCPB L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 2 0 {name=l36 lab=kcp}
C {lab_pin.sym} 380 300 0 0 {name=l37 lab=vcp}
C {lab_pin.sym} 420 270 2 0 {name=l38 lab=VDDA}
C {lab_pin.sym} 420 300 2 0 {name=l39 lab=VDDA}
T {triode drop for the top sources} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPR1 L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 2 0 {name=l40 lab=vref1}
C {lab_pin.sym} 780 300 0 0 {name=l41 lab=IB}
C {lab_pin.sym} 820 270 2 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 820 300 2 0 {name=l43 lab=VDDA}
T {5 uA into the second-stage replica} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNR1 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 2 0 {name=l44 lab=vref1}
C {lab_pin.sym} 1180 300 0 0 {name=l45 lab=vref1}
C {lab_pin.sym} 1220 330 2 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1220 300 2 0 {name=l47 lab=VSS}
T {one finger of the second-stage NMOS: first-stage CM target} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNRB L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 2 0 {name=l48 lab=vbref}
C {lab_pin.sym} 1580 300 0 0 {name=l49 lab=vref1}
C {lab_pin.sym} 1620 330 2 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1620 300 2 0 {name=l51 lab=VSS}
T {second-stage NMOS replica at the first-stage CM target} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MPRB L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 2 0 {name=l52 lab=vbref}
C {lab_pin.sym} 1980 300 0 0 {name=l53 lab=vbref}
C {lab_pin.sym} 2020 270 2 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 2020 300 2 0 {name=l55 lab=VDDA}
T {one finger of the second-stage load: SC CMFB reference} 1940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPT L=1 W=120 nf=12 mult=1 ad=17.4 as=20.3 pd=123.48 ps=144.06 nrd=0.00241667 nrs=0.00241667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 330 2 0 {name=l56 lab=tail}
C {lab_pin.sym} 2380 300 0 0 {name=l57 lab=IB}
C {lab_pin.sym} 2420 270 2 0 {name=l58 lab=VDDA}
C {lab_pin.sym} 2420 300 2 0 {name=l59 lab=VDDA}
T {tail 60 uA} 2340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 300 0 0 {name=M1P L=0.5 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 330 2 0 {name=l60 lab=fp}
C {lab_pin.sym} 2780 300 0 0 {name=l61 lab=INP}
C {lab_pin.sym} 2820 270 2 0 {name=l62 lab=tail}
C {lab_pin.sym} 2820 300 2 0 {name=l63 lab=tail}
T {gm 0.42 mS at 30 uA: white noise 15 nV/rtHz} 2740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M1N L=0.5 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 2 0 {name=l64 lab=fn}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=INN}
C {lab_pin.sym} 20 570 2 0 {name=l66 lab=tail}
C {lab_pin.sym} 20 600 2 0 {name=l67 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNSP1 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 2 0 {name=l68 lab=fp}
C {lab_pin.sym} 380 600 0 0 {name=l69 lab=vbn}
C {lab_pin.sym} 420 630 2 0 {name=l70 lab=VSS}
C {lab_pin.sym} 420 600 2 0 {name=l71 lab=VSS}
T {fixed sink 40 uA in unit copies, low gm for noise} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNSP2 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 2 0 {name=l72 lab=fp}
C {lab_pin.sym} 780 600 0 0 {name=l73 lab=vbn}
C {lab_pin.sym} 820 630 2 0 {name=l74 lab=VSS}
C {lab_pin.sym} 820 600 2 0 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNSP3 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 2 0 {name=l76 lab=fp}
C {lab_pin.sym} 1180 600 0 0 {name=l77 lab=vbn}
C {lab_pin.sym} 1220 630 2 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1220 600 2 0 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MNSP4 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 2 0 {name=l80 lab=fp}
C {lab_pin.sym} 1580 600 0 0 {name=l81 lab=vbn}
C {lab_pin.sym} 1620 630 2 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1620 600 2 0 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MNSP5 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 2 0 {name=l84 lab=fp}
C {lab_pin.sym} 1980 600 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 2020 630 2 0 {name=l86 lab=VSS}
C {lab_pin.sym} 2020 600 2 0 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MNSP6 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 2 0 {name=l88 lab=fp}
C {lab_pin.sym} 2380 600 0 0 {name=l89 lab=vbn}
C {lab_pin.sym} 2420 630 2 0 {name=l90 lab=VSS}
C {lab_pin.sym} 2420 600 2 0 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MNSP7 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 2 0 {name=l92 lab=fp}
C {lab_pin.sym} 2780 600 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 2820 630 2 0 {name=l94 lab=VSS}
C {lab_pin.sym} 2820 600 2 0 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNSP8 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 2 0 {name=l96 lab=fp}
C {lab_pin.sym} -20 900 0 0 {name=l97 lab=vbn}
C {lab_pin.sym} 20 930 2 0 {name=l98 lab=VSS}
C {lab_pin.sym} 20 900 2 0 {name=l99 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MNSN1 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 2 0 {name=l100 lab=fn}
C {lab_pin.sym} 380 900 0 0 {name=l101 lab=vbn}
C {lab_pin.sym} 420 930 2 0 {name=l102 lab=VSS}
C {lab_pin.sym} 420 900 2 0 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNSN2 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 2 0 {name=l104 lab=fn}
C {lab_pin.sym} 780 900 0 0 {name=l105 lab=vbn}
C {lab_pin.sym} 820 930 2 0 {name=l106 lab=VSS}
C {lab_pin.sym} 820 900 2 0 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNSN3 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 2 0 {name=l108 lab=fn}
C {lab_pin.sym} 1180 900 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} 1220 930 2 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1220 900 2 0 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MNSN4 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 2 0 {name=l112 lab=fn}
C {lab_pin.sym} 1580 900 0 0 {name=l113 lab=vbn}
C {lab_pin.sym} 1620 930 2 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1620 900 2 0 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MNSN5 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 2 0 {name=l116 lab=fn}
C {lab_pin.sym} 1980 900 0 0 {name=l117 lab=vbn}
C {lab_pin.sym} 2020 930 2 0 {name=l118 lab=VSS}
C {lab_pin.sym} 2020 900 2 0 {name=l119 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MNSN6 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 2 0 {name=l120 lab=fn}
C {lab_pin.sym} 2380 900 0 0 {name=l121 lab=vbn}
C {lab_pin.sym} 2420 930 2 0 {name=l122 lab=VSS}
C {lab_pin.sym} 2420 900 2 0 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MNSN7 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 2 0 {name=l124 lab=fn}
C {lab_pin.sym} 2780 900 0 0 {name=l125 lab=vbn}
C {lab_pin.sym} 2820 930 2 0 {name=l126 lab=VSS}
C {lab_pin.sym} 2820 900 2 0 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNSN8 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 2 0 {name=l128 lab=fn}
C {lab_pin.sym} -20 1200 0 0 {name=l129 lab=vbn}
C {lab_pin.sym} 20 1230 2 0 {name=l130 lab=VSS}
C {lab_pin.sym} 20 1200 2 0 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNQP1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 2 0 {name=l132 lab=fp}
C {lab_pin.sym} 380 1200 0 0 {name=l133 lab=ncm}
C {lab_pin.sym} 420 1230 2 0 {name=l134 lab=VSS}
C {lab_pin.sym} 420 1200 2 0 {name=l135 lab=VSS}
T {CMFB sink 10 uA, wider so the pairs keep headroom} 340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MNQP2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 2 0 {name=l136 lab=fp}
C {lab_pin.sym} 780 1200 0 0 {name=l137 lab=ncm}
C {lab_pin.sym} 820 1230 2 0 {name=l138 lab=VSS}
C {lab_pin.sym} 820 1200 2 0 {name=l139 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNQN1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 2 0 {name=l140 lab=fn}
C {lab_pin.sym} 1180 1200 0 0 {name=l141 lab=ncm}
C {lab_pin.sym} 1220 1230 2 0 {name=l142 lab=VSS}
C {lab_pin.sym} 1220 1200 2 0 {name=l143 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MNQN2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 2 0 {name=l144 lab=fn}
C {lab_pin.sym} 1580 1200 0 0 {name=l145 lab=ncm}
C {lab_pin.sym} 1620 1230 2 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1620 1200 2 0 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MNKP L=0.5 W=10 nf=4 mult=1 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 2 0 {name=l148 lab=g2p}
C {lab_pin.sym} 1980 1200 0 0 {name=l149 lab=vcn}
C {lab_pin.sym} 2020 1230 2 0 {name=l150 lab=fp}
C {lab_pin.sym} 2020 1200 2 0 {name=l151 lab=VSS}
T {NMOS cascode 20 uA} 1940 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MNKN L=0.5 W=10 nf=4 mult=1 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 2 0 {name=l152 lab=g2n}
C {lab_pin.sym} 2380 1200 0 0 {name=l153 lab=vcn}
C {lab_pin.sym} 2420 1230 2 0 {name=l154 lab=fn}
C {lab_pin.sym} 2420 1200 2 0 {name=l155 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MPKP L=0.5 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1230 2 0 {name=l156 lab=g2p}
C {lab_pin.sym} 2780 1200 0 0 {name=l157 lab=vcp}
C {lab_pin.sym} 2820 1170 2 0 {name=l158 lab=up}
C {lab_pin.sym} 2820 1200 2 0 {name=l159 lab=VDDA}
T {PMOS cascode 20 uA} 2740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPKN L=0.5 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 2 0 {name=l160 lab=g2n}
C {lab_pin.sym} -20 1500 0 0 {name=l161 lab=vcp}
C {lab_pin.sym} 20 1470 2 0 {name=l162 lab=un}
C {lab_pin.sym} 20 1500 2 0 {name=l163 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MPUP L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 2 0 {name=l164 lab=up}
C {lab_pin.sym} 380 1500 0 0 {name=l165 lab=IB}
C {lab_pin.sym} 420 1470 2 0 {name=l166 lab=VDDA}
C {lab_pin.sym} 420 1500 2 0 {name=l167 lab=VDDA}
T {top source 20 uA} 340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MPUN L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 2 0 {name=l168 lab=un}
C {lab_pin.sym} 780 1500 0 0 {name=l169 lab=IB}
C {lab_pin.sym} 820 1470 2 0 {name=l170 lab=VDDA}
C {lab_pin.sym} 820 1500 2 0 {name=l171 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPCA L=1 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 2 0 {name=l172 lab=ta}
C {lab_pin.sym} 1180 1500 0 0 {name=l173 lab=IB}
C {lab_pin.sym} 1220 1470 2 0 {name=l174 lab=VDDA}
C {lab_pin.sym} 1220 1500 2 0 {name=l175 lab=VDDA}
T {pair tail 10 uA} 1140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MPCB L=1 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1530 2 0 {name=l176 lab=tb}
C {lab_pin.sym} 1580 1500 0 0 {name=l177 lab=IB}
C {lab_pin.sym} 1620 1470 2 0 {name=l178 lab=VDDA}
C {lab_pin.sym} 1620 1500 2 0 {name=l179 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1500 0 0 {name=MCA1 L=1 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1530 2 0 {name=l180 lab=cmd}
C {lab_pin.sym} 1980 1500 0 0 {name=l181 lab=g2p}
C {lab_pin.sym} 2020 1470 2 0 {name=l182 lab=ta}
C {lab_pin.sym} 2020 1500 2 0 {name=l183 lab=ta}
T {LVT: the sensed CM is only 0.7 V} 1940 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1500 0 0 {name=MCA2 L=1 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1530 2 0 {name=l184 lab=ncm}
C {lab_pin.sym} 2380 1500 0 0 {name=l185 lab=vref1}
C {lab_pin.sym} 2420 1470 2 0 {name=l186 lab=ta}
C {lab_pin.sym} 2420 1500 2 0 {name=l187 lab=ta}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1500 0 0 {name=MCB1 L=1 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1530 2 0 {name=l188 lab=cmd}
C {lab_pin.sym} 2780 1500 0 0 {name=l189 lab=g2n}
C {lab_pin.sym} 2820 1470 2 0 {name=l190 lab=tb}
C {lab_pin.sym} 2820 1500 2 0 {name=l191 lab=tb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MCB2 L=1 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1830 2 0 {name=l192 lab=ncm}
C {lab_pin.sym} -20 1800 0 0 {name=l193 lab=vref1}
C {lab_pin.sym} 20 1770 2 0 {name=l194 lab=tb}
C {lab_pin.sym} 20 1800 2 0 {name=l195 lab=tb}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MNCM1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 2 0 {name=l196 lab=cmx}
C {lab_pin.sym} 380 1800 0 0 {name=l197 lab=ncm}
C {lab_pin.sym} 420 1830 2 0 {name=l198 lab=VSS}
C {lab_pin.sym} 420 1800 2 0 {name=l199 lab=VSS}
T {10 uA at balance, mirrors 1:1 into the sinks} 340 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MNCM2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 2 0 {name=l200 lab=cmx}
C {lab_pin.sym} 780 1800 0 0 {name=l201 lab=ncm}
C {lab_pin.sym} 820 1830 2 0 {name=l202 lab=VSS}
C {lab_pin.sym} 820 1800 2 0 {name=l203 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MNCMC L=0.5 W=5 nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 2 0 {name=l204 lab=ncm}
C {lab_pin.sym} 1180 1800 0 0 {name=l205 lab=vcn}
C {lab_pin.sym} 1220 1830 2 0 {name=l206 lab=cmx}
C {lab_pin.sym} 1220 1800 2 0 {name=l207 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MNDM1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 2 0 {name=l208 lab=cmy}
C {lab_pin.sym} 1580 1800 0 0 {name=l209 lab=cmd}
C {lab_pin.sym} 1620 1830 2 0 {name=l210 lab=VSS}
C {lab_pin.sym} 1620 1800 2 0 {name=l211 lab=VSS}
T {dummy load: both pair drains at the same level} 1540 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MNDM2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 2 0 {name=l212 lab=cmy}
C {lab_pin.sym} 1980 1800 0 0 {name=l213 lab=cmd}
C {lab_pin.sym} 2020 1830 2 0 {name=l214 lab=VSS}
C {lab_pin.sym} 2020 1800 2 0 {name=l215 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1800 0 0 {name=MNDMC L=0.5 W=5 nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1770 2 0 {name=l216 lab=cmd}
C {lab_pin.sym} 2380 1800 0 0 {name=l217 lab=vcn}
C {lab_pin.sym} 2420 1830 2 0 {name=l218 lab=cmy}
C {lab_pin.sym} 2420 1800 2 0 {name=l219 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1800 0 0 {name=MRSN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1770 2 0 {name=l220 lab=g2p}
C {lab_pin.sym} 2780 1800 0 0 {name=l221 lab=RST}
C {lab_pin.sym} 2820 1830 2 0 {name=l222 lab=g2n}
C {lab_pin.sym} 2820 1800 2 0 {name=l223 lab=VSS}
T {reset short of the first-stage outputs} 2740 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=MRSP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2130 2 0 {name=l224 lab=g2p}
C {lab_pin.sym} -20 2100 0 0 {name=l225 lab=RSTB}
C {lab_pin.sym} 20 2070 2 0 {name=l226 lab=g2n}
C {lab_pin.sym} 20 2100 2 0 {name=l227 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MN2P1 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 2 0 {name=l228 lab=OUTP}
C {lab_pin.sym} 380 2100 0 0 {name=l229 lab=g2p}
C {lab_pin.sym} 420 2130 2 0 {name=l230 lab=VSS}
C {lab_pin.sym} 420 2100 2 0 {name=l231 lab=VSS}
T {40 uA in 8 replica units; Vgs keeps the first stage's cascodes saturated} 340 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MN2P2 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2070 2 0 {name=l232 lab=OUTP}
C {lab_pin.sym} 780 2100 0 0 {name=l233 lab=g2p}
C {lab_pin.sym} 820 2130 2 0 {name=l234 lab=VSS}
C {lab_pin.sym} 820 2100 2 0 {name=l235 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MN2P3 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 2 0 {name=l236 lab=OUTP}
C {lab_pin.sym} 1180 2100 0 0 {name=l237 lab=g2p}
C {lab_pin.sym} 1220 2130 2 0 {name=l238 lab=VSS}
C {lab_pin.sym} 1220 2100 2 0 {name=l239 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=MN2P4 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2070 2 0 {name=l240 lab=OUTP}
C {lab_pin.sym} 1580 2100 0 0 {name=l241 lab=g2p}
C {lab_pin.sym} 1620 2130 2 0 {name=l242 lab=VSS}
C {lab_pin.sym} 1620 2100 2 0 {name=l243 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=MN2P5 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2070 2 0 {name=l244 lab=OUTP}
C {lab_pin.sym} 1980 2100 0 0 {name=l245 lab=g2p}
C {lab_pin.sym} 2020 2130 2 0 {name=l246 lab=VSS}
C {lab_pin.sym} 2020 2100 2 0 {name=l247 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2100 0 0 {name=MN2P6 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2070 2 0 {name=l248 lab=OUTP}
C {lab_pin.sym} 2380 2100 0 0 {name=l249 lab=g2p}
C {lab_pin.sym} 2420 2130 2 0 {name=l250 lab=VSS}
C {lab_pin.sym} 2420 2100 2 0 {name=l251 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2100 0 0 {name=MN2P7 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2070 2 0 {name=l252 lab=OUTP}
C {lab_pin.sym} 2780 2100 0 0 {name=l253 lab=g2p}
C {lab_pin.sym} 2820 2130 2 0 {name=l254 lab=VSS}
C {lab_pin.sym} 2820 2100 2 0 {name=l255 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MN2P8 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 2 0 {name=l256 lab=OUTP}
C {lab_pin.sym} -20 2400 0 0 {name=l257 lab=g2p}
C {lab_pin.sym} 20 2430 2 0 {name=l258 lab=VSS}
C {lab_pin.sym} 20 2400 2 0 {name=l259 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MN2N1 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 2 0 {name=l260 lab=OUTN}
C {lab_pin.sym} 380 2400 0 0 {name=l261 lab=g2n}
C {lab_pin.sym} 420 2430 2 0 {name=l262 lab=VSS}
C {lab_pin.sym} 420 2400 2 0 {name=l263 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MN2N2 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 2 0 {name=l264 lab=OUTN}
C {lab_pin.sym} 780 2400 0 0 {name=l265 lab=g2n}
C {lab_pin.sym} 820 2430 2 0 {name=l266 lab=VSS}
C {lab_pin.sym} 820 2400 2 0 {name=l267 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MN2N3 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 2 0 {name=l268 lab=OUTN}
C {lab_pin.sym} 1180 2400 0 0 {name=l269 lab=g2n}
C {lab_pin.sym} 1220 2430 2 0 {name=l270 lab=VSS}
C {lab_pin.sym} 1220 2400 2 0 {name=l271 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=MN2N4 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 2 0 {name=l272 lab=OUTN}
C {lab_pin.sym} 1580 2400 0 0 {name=l273 lab=g2n}
C {lab_pin.sym} 1620 2430 2 0 {name=l274 lab=VSS}
C {lab_pin.sym} 1620 2400 2 0 {name=l275 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=MN2N5 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 2 0 {name=l276 lab=OUTN}
C {lab_pin.sym} 1980 2400 0 0 {name=l277 lab=g2n}
C {lab_pin.sym} 2020 2430 2 0 {name=l278 lab=VSS}
C {lab_pin.sym} 2020 2400 2 0 {name=l279 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2400 0 0 {name=MN2N6 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2370 2 0 {name=l280 lab=OUTN}
C {lab_pin.sym} 2380 2400 0 0 {name=l281 lab=g2n}
C {lab_pin.sym} 2420 2430 2 0 {name=l282 lab=VSS}
C {lab_pin.sym} 2420 2400 2 0 {name=l283 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2400 0 0 {name=MN2N7 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2370 2 0 {name=l284 lab=OUTN}
C {lab_pin.sym} 2780 2400 0 0 {name=l285 lab=g2n}
C {lab_pin.sym} 2820 2430 2 0 {name=l286 lab=VSS}
C {lab_pin.sym} 2820 2400 2 0 {name=l287 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MN2N8 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 2 0 {name=l288 lab=OUTN}
C {lab_pin.sym} -20 2700 0 0 {name=l289 lab=g2n}
C {lab_pin.sym} 20 2730 2 0 {name=l290 lab=VSS}
C {lab_pin.sym} 20 2700 2 0 {name=l291 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 2700 0 0 {name=MP2P1 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2730 2 0 {name=l292 lab=OUTP}
C {lab_pin.sym} 380 2700 0 0 {name=l293 lab=ctl}
C {lab_pin.sym} 420 2670 2 0 {name=l294 lab=VDDA}
C {lab_pin.sym} 420 2700 2 0 {name=l295 lab=VDDA}
T {load 40 uA in 8 replica units, short for a small CMFB node} 340 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2700 0 0 {name=MP2P2 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2730 2 0 {name=l296 lab=OUTP}
C {lab_pin.sym} 780 2700 0 0 {name=l297 lab=ctl}
C {lab_pin.sym} 820 2670 2 0 {name=l298 lab=VDDA}
C {lab_pin.sym} 820 2700 2 0 {name=l299 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2700 0 0 {name=MP2P3 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2730 2 0 {name=l300 lab=OUTP}
C {lab_pin.sym} 1180 2700 0 0 {name=l301 lab=ctl}
C {lab_pin.sym} 1220 2670 2 0 {name=l302 lab=VDDA}
C {lab_pin.sym} 1220 2700 2 0 {name=l303 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2700 0 0 {name=MP2P4 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2730 2 0 {name=l304 lab=OUTP}
C {lab_pin.sym} 1580 2700 0 0 {name=l305 lab=ctl}
C {lab_pin.sym} 1620 2670 2 0 {name=l306 lab=VDDA}
C {lab_pin.sym} 1620 2700 2 0 {name=l307 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2700 0 0 {name=MP2P5 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2730 2 0 {name=l308 lab=OUTP}
C {lab_pin.sym} 1980 2700 0 0 {name=l309 lab=ctl}
C {lab_pin.sym} 2020 2670 2 0 {name=l310 lab=VDDA}
C {lab_pin.sym} 2020 2700 2 0 {name=l311 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2700 0 0 {name=MP2P6 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2730 2 0 {name=l312 lab=OUTP}
C {lab_pin.sym} 2380 2700 0 0 {name=l313 lab=ctl}
C {lab_pin.sym} 2420 2670 2 0 {name=l314 lab=VDDA}
C {lab_pin.sym} 2420 2700 2 0 {name=l315 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2700 0 0 {name=MP2P7 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2730 2 0 {name=l316 lab=OUTP}
C {lab_pin.sym} 2780 2700 0 0 {name=l317 lab=ctl}
C {lab_pin.sym} 2820 2670 2 0 {name=l318 lab=VDDA}
C {lab_pin.sym} 2820 2700 2 0 {name=l319 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MP2P8 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3030 2 0 {name=l320 lab=OUTP}
C {lab_pin.sym} -20 3000 0 0 {name=l321 lab=ctl}
C {lab_pin.sym} 20 2970 2 0 {name=l322 lab=VDDA}
C {lab_pin.sym} 20 3000 2 0 {name=l323 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 3000 0 0 {name=MP2N1 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3030 2 0 {name=l324 lab=OUTN}
C {lab_pin.sym} 380 3000 0 0 {name=l325 lab=ctl}
C {lab_pin.sym} 420 2970 2 0 {name=l326 lab=VDDA}
C {lab_pin.sym} 420 3000 2 0 {name=l327 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 3000 0 0 {name=MP2N2 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3030 2 0 {name=l328 lab=OUTN}
C {lab_pin.sym} 780 3000 0 0 {name=l329 lab=ctl}
C {lab_pin.sym} 820 2970 2 0 {name=l330 lab=VDDA}
C {lab_pin.sym} 820 3000 2 0 {name=l331 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3000 0 0 {name=MP2N3 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3030 2 0 {name=l332 lab=OUTN}
C {lab_pin.sym} 1180 3000 0 0 {name=l333 lab=ctl}
C {lab_pin.sym} 1220 2970 2 0 {name=l334 lab=VDDA}
C {lab_pin.sym} 1220 3000 2 0 {name=l335 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3000 0 0 {name=MP2N4 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3030 2 0 {name=l336 lab=OUTN}
C {lab_pin.sym} 1580 3000 0 0 {name=l337 lab=ctl}
C {lab_pin.sym} 1620 2970 2 0 {name=l338 lab=VDDA}
C {lab_pin.sym} 1620 3000 2 0 {name=l339 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3000 0 0 {name=MP2N5 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3030 2 0 {name=l340 lab=OUTN}
C {lab_pin.sym} 1980 3000 0 0 {name=l341 lab=ctl}
C {lab_pin.sym} 2020 2970 2 0 {name=l342 lab=VDDA}
C {lab_pin.sym} 2020 3000 2 0 {name=l343 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3000 0 0 {name=MP2N6 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 3030 2 0 {name=l344 lab=OUTN}
C {lab_pin.sym} 2380 3000 0 0 {name=l345 lab=ctl}
C {lab_pin.sym} 2420 2970 2 0 {name=l346 lab=VDDA}
C {lab_pin.sym} 2420 3000 2 0 {name=l347 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2800 3000 0 0 {name=MP2N7 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 3030 2 0 {name=l348 lab=OUTN}
C {lab_pin.sym} 2780 3000 0 0 {name=l349 lab=ctl}
C {lab_pin.sym} 2820 2970 2 0 {name=l350 lab=VDDA}
C {lab_pin.sym} 2820 3000 2 0 {name=l351 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=MP2N8 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3330 2 0 {name=l352 lab=OUTN}
C {lab_pin.sym} -20 3300 0 0 {name=l353 lab=ctl}
C {lab_pin.sym} 20 3270 2 0 {name=l354 lab=VDDA}
C {lab_pin.sym} 20 3300 2 0 {name=l355 lab=VDDA}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 3300 0 0 {name=RZP L=2.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 3270 0 0 {name=l356 lab=g2p}
C {lab_pin.sym} 400 3330 0 0 {name=l357 lab=zp}
C {lab_pin.sym} 380 3300 0 0 {name=l358 lab=VSS}
T {nulling resistor, 2.9 kOhm: LHP zero near the UGB} 340 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 3300 0 0 {name=RZN L=2.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 3270 0 0 {name=l359 lab=g2n}
C {lab_pin.sym} 800 3330 0 0 {name=l360 lab=zn}
C {lab_pin.sym} 780 3300 0 0 {name=l361 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3300 0 0 {name=CCP model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 3270 0 0 {name=l362 lab=zp}
C {lab_pin.sym} 1200 3330 0 0 {name=l363 lab=OUTP}
T {Miller 2.5 pF: UGB 25 MHz at gm1 0.42 mS} 1140 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3300 0 0 {name=CCN model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 3270 0 0 {name=l364 lab=zn}
C {lab_pin.sym} 1600 3330 0 0 {name=l365 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3300 0 0 {name=CMP model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 3270 0 0 {name=l366 lab=OUTP}
C {lab_pin.sym} 2000 3330 0 0 {name=l367 lab=ctl}
T {CM sense 250 fF against the 0.25 pF load gates} 1940 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 3300 0 0 {name=CMN model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 3270 0 0 {name=l368 lab=OUTN}
C {lab_pin.sym} 2400 3330 0 0 {name=l369 lab=ctl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 3300 0 0 {name=CRP model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 3270 0 0 {name=l370 lab=rpt}
C {lab_pin.sym} 2800 3330 0 0 {name=l371 lab=rpb}
T {refresh 100 fF, 0.71 of the error left each cycle} 2740 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3600 0 0 {name=CRN model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l372 lab=rnt}
C {lab_pin.sym} 0 3630 0 0 {name=l373 lab=rnb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3600 0 0 {name=MSAPN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 3570 2 0 {name=l374 lab=rpt}
C {lab_pin.sym} 380 3600 0 0 {name=l375 lab=P1}
C {lab_pin.sym} 420 3630 2 0 {name=l376 lab=OUTP}
C {lab_pin.sym} 420 3600 2 0 {name=l377 lab=VSS}
T {share in phase 1, away from the integration} 340 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3600 0 0 {name=MSAPP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 3630 2 0 {name=l378 lab=rpt}
C {lab_pin.sym} 780 3600 0 0 {name=l379 lab=P1B}
C {lab_pin.sym} 820 3570 2 0 {name=l380 lab=OUTP}
C {lab_pin.sym} 820 3600 2 0 {name=l381 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3600 0 0 {name=MSBPN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3570 2 0 {name=l382 lab=rpb}
C {lab_pin.sym} 1180 3600 0 0 {name=l383 lab=P1}
C {lab_pin.sym} 1220 3630 2 0 {name=l384 lab=ctl}
C {lab_pin.sym} 1220 3600 2 0 {name=l385 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3600 0 0 {name=MSBPP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 3630 2 0 {name=l386 lab=rpb}
C {lab_pin.sym} 1580 3600 0 0 {name=l387 lab=P1B}
C {lab_pin.sym} 1620 3570 2 0 {name=l388 lab=ctl}
C {lab_pin.sym} 1620 3600 2 0 {name=l389 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 3600 0 0 {name=MSCPN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 3570 2 0 {name=l390 lab=rpt}
C {lab_pin.sym} 1980 3600 0 0 {name=l391 lab=P2}
C {lab_pin.sym} 2020 3630 2 0 {name=l392 lab=VCMO}
C {lab_pin.sym} 2020 3600 2 0 {name=l393 lab=VSS}
T {recharge to VCMO - vbref in phase 2} 1940 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 3600 0 0 {name=MSCPP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 3630 2 0 {name=l394 lab=rpt}
C {lab_pin.sym} 2380 3600 0 0 {name=l395 lab=P2B}
C {lab_pin.sym} 2420 3570 2 0 {name=l396 lab=VCMO}
C {lab_pin.sym} 2420 3600 2 0 {name=l397 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 3600 0 0 {name=MSDPN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 3570 2 0 {name=l398 lab=rpb}
C {lab_pin.sym} 2780 3600 0 0 {name=l399 lab=P2}
C {lab_pin.sym} 2820 3630 2 0 {name=l400 lab=vbref}
C {lab_pin.sym} 2820 3600 2 0 {name=l401 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3900 0 0 {name=MSDPP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3930 2 0 {name=l402 lab=rpb}
C {lab_pin.sym} -20 3900 0 0 {name=l403 lab=P2B}
C {lab_pin.sym} 20 3870 2 0 {name=l404 lab=vbref}
C {lab_pin.sym} 20 3900 2 0 {name=l405 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3900 0 0 {name=MSANN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 3870 2 0 {name=l406 lab=rnt}
C {lab_pin.sym} 380 3900 0 0 {name=l407 lab=P1}
C {lab_pin.sym} 420 3930 2 0 {name=l408 lab=OUTN}
C {lab_pin.sym} 420 3900 2 0 {name=l409 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3900 0 0 {name=MSANP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 3930 2 0 {name=l410 lab=rnt}
C {lab_pin.sym} 780 3900 0 0 {name=l411 lab=P1B}
C {lab_pin.sym} 820 3870 2 0 {name=l412 lab=OUTN}
C {lab_pin.sym} 820 3900 2 0 {name=l413 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3900 0 0 {name=MSBNN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3870 2 0 {name=l414 lab=rnb}
C {lab_pin.sym} 1180 3900 0 0 {name=l415 lab=P1}
C {lab_pin.sym} 1220 3930 2 0 {name=l416 lab=ctl}
C {lab_pin.sym} 1220 3900 2 0 {name=l417 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3900 0 0 {name=MSBNP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 3930 2 0 {name=l418 lab=rnb}
C {lab_pin.sym} 1580 3900 0 0 {name=l419 lab=P1B}
C {lab_pin.sym} 1620 3870 2 0 {name=l420 lab=ctl}
C {lab_pin.sym} 1620 3900 2 0 {name=l421 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 3900 0 0 {name=MSCNN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 3870 2 0 {name=l422 lab=rnt}
C {lab_pin.sym} 1980 3900 0 0 {name=l423 lab=P2}
C {lab_pin.sym} 2020 3930 2 0 {name=l424 lab=VCMO}
C {lab_pin.sym} 2020 3900 2 0 {name=l425 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 3900 0 0 {name=MSCNP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 3930 2 0 {name=l426 lab=rnt}
C {lab_pin.sym} 2380 3900 0 0 {name=l427 lab=P2B}
C {lab_pin.sym} 2420 3870 2 0 {name=l428 lab=VCMO}
C {lab_pin.sym} 2420 3900 2 0 {name=l429 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 3900 0 0 {name=MSDNN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 3870 2 0 {name=l430 lab=rnb}
C {lab_pin.sym} 2780 3900 0 0 {name=l431 lab=P2}
C {lab_pin.sym} 2820 3930 2 0 {name=l432 lab=vbref}
C {lab_pin.sym} 2820 3900 2 0 {name=l433 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4200 0 0 {name=MSDNP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4230 2 0 {name=l434 lab=rnb}
C {lab_pin.sym} -20 4200 0 0 {name=l435 lab=P2B}
C {lab_pin.sym} 20 4170 2 0 {name=l436 lab=vbref}
C {lab_pin.sym} 20 4200 2 0 {name=l437 lab=VDDA}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA sim_pinnumber=1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUTP sim_pinnumber=5}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTN sim_pinnumber=6}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VCMO sim_pinnumber=7}
C {ipin.sym} -400 280 0 0 {name=p8 lab=IB sim_pinnumber=8}
C {ipin.sym} -400 320 0 0 {name=p9 lab=P1 sim_pinnumber=9}
C {ipin.sym} -400 360 0 0 {name=p10 lab=P1B sim_pinnumber=10}
C {ipin.sym} -400 400 0 0 {name=p11 lab=P2 sim_pinnumber=11}
C {ipin.sym} -400 440 0 0 {name=p12 lab=P2B sim_pinnumber=12}
C {ipin.sym} -400 480 0 0 {name=p13 lab=RST sim_pinnumber=13}
C {ipin.sym} -400 520 0 0 {name=p14 lab=RSTB sim_pinnumber=14}
C {sky130_fd_pr/nfet_01v8.sym} 0 4500 0 0 {name=MOFFP L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4470 2 0 {name=l438 lab=g2p}
C {lab_pin.sym} -20 4500 0 0 {name=l439 lab=PD}
C {lab_pin.sym} 20 4530 2 0 {name=l440 lab=VSS}
C {lab_pin.sym} 20 4500 2 0 {name=l441 lab=VSS}
T {g2p to VSS in PD, L=1 for low leakage on the gain node} 60 4490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 4500 0 0 {name=MOFFN L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4470 2 0 {name=l442 lab=g2n}
C {lab_pin.sym} 380 4500 0 0 {name=l443 lab=PD}
C {lab_pin.sym} 420 4530 2 0 {name=l444 lab=VSS}
C {lab_pin.sym} 420 4500 2 0 {name=l445 lab=VSS}
T {g2n to VSS in PD, as MOFFP} 460 4490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 4500 0 0 {name=MOFFC L=1 W=0.84 nf=2 mult=1 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 4470 2 0 {name=l446 lab=VDDA}
C {lab_pin.sym} 780 4500 0 0 {name=l447 lab=PDB}
C {lab_pin.sym} 820 4530 2 0 {name=l448 lab=ctl}
C {lab_pin.sym} 820 4500 2 0 {name=l449 lab=VDDA}
T {ctl to VDDA in PD, L=1 for low leakage on the sampled node, two fingers about a shared drain} 860 4490 0 0 0.2 0.2 {}
C {ipin.sym} -400 560 0 0 {name=p15 lab=PD sim_pinnumber=15}
C {ipin.sym} -400 600 0 0 {name=p16 lab=PDB sim_pinnumber=16}
