v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {18 equal 140k units, REFN to REFP: 50 mV a unit, 0.35 uA from the references, so that 50 Ohm of reference source moves the gain by under 0.005%} 100 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 2 0 {name=R1 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 30 0 0 {name=l0a lab=REFN}
C {lab_pin.sym} 0 -30 0 0 {name=l0b lab=VCMI}
C {lab_pin.sym} 20 0 2 0 {name=l0c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 2 0 {name=R2 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 0 {name=l1a lab=VCMI}
C {lab_pin.sym} 0 70 0 0 {name=l1b lab=VCMC}
C {lab_pin.sym} 20 100 2 0 {name=l1c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 2 0 {name=R3 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l2a lab=VCMC}
C {lab_pin.sym} 0 170 0 0 {name=l2b lab=n3}
C {lab_pin.sym} 20 200 2 0 {name=l2c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 2 0 {name=R4 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 330 0 0 {name=l3a lab=n3}
C {lab_pin.sym} 0 270 0 0 {name=l3b lab=n4}
C {lab_pin.sym} 20 300 2 0 {name=l3c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 2 0 {name=R5 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 430 0 0 {name=l4a lab=n4}
C {lab_pin.sym} 0 370 0 0 {name=l4b lab=n5}
C {lab_pin.sym} 20 400 2 0 {name=l4c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 2 0 {name=R6 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 530 0 0 {name=l5a lab=n5}
C {lab_pin.sym} 0 470 0 0 {name=l5b lab=n6}
C {lab_pin.sym} 20 500 2 0 {name=l5c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 2 0 {name=R7 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 630 0 0 {name=l6a lab=n6}
C {lab_pin.sym} 0 570 0 0 {name=l6b lab=n7}
C {lab_pin.sym} 20 600 2 0 {name=l6c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 700 2 0 {name=R8 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 730 0 0 {name=l7a lab=n7}
C {lab_pin.sym} 0 670 0 0 {name=l7b lab=n8}
C {lab_pin.sym} 20 700 2 0 {name=l7c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 2 0 {name=R9 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 830 0 0 {name=l8a lab=n8}
C {lab_pin.sym} 0 770 0 0 {name=l8b lab=VCMO}
C {lab_pin.sym} 20 800 2 0 {name=l8c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 2 0 {name=R10 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 930 0 0 {name=l9a lab=VCMO}
C {lab_pin.sym} 0 870 0 0 {name=l9b lab=n10}
C {lab_pin.sym} 20 900 2 0 {name=l9c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1000 2 0 {name=R11 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1030 0 0 {name=l10a lab=n10}
C {lab_pin.sym} 0 970 0 0 {name=l10b lab=n11}
C {lab_pin.sym} 20 1000 2 0 {name=l10c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1100 2 0 {name=R12 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1130 0 0 {name=l11a lab=n11}
C {lab_pin.sym} 0 1070 0 0 {name=l11b lab=n12}
C {lab_pin.sym} 20 1100 2 0 {name=l11c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1200 2 0 {name=R13 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1230 0 0 {name=l12a lab=n12}
C {lab_pin.sym} 0 1170 0 0 {name=l12b lab=n13}
C {lab_pin.sym} 20 1200 2 0 {name=l12c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1300 2 0 {name=R14 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1330 0 0 {name=l13a lab=n13}
C {lab_pin.sym} 0 1270 0 0 {name=l13b lab=n14}
C {lab_pin.sym} 20 1300 2 0 {name=l13c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1400 2 0 {name=R15 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1430 0 0 {name=l14a lab=n14}
C {lab_pin.sym} 0 1370 0 0 {name=l14b lab=n15}
C {lab_pin.sym} 20 1400 2 0 {name=l14c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1500 2 0 {name=R16 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1530 0 0 {name=l15a lab=n15}
C {lab_pin.sym} 0 1470 0 0 {name=l15b lab=n16}
C {lab_pin.sym} 20 1500 2 0 {name=l15c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1600 2 0 {name=R17 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1630 0 0 {name=l16a lab=n16}
C {lab_pin.sym} 0 1570 0 0 {name=l16b lab=n17}
C {lab_pin.sym} 20 1600 2 0 {name=l16c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1700 2 0 {name=R18 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1730 0 0 {name=l17a lab=n17}
C {lab_pin.sym} 0 1670 0 0 {name=l17b lab=REFP}
C {lab_pin.sym} 20 1700 2 0 {name=l17c lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=lc0a lab=VCMI}
C {lab_pin.sym} 400 30 0 0 {name=lc0b lab=VSS}
T {decoupling for the top-plate and summing-node resets, 5 pF} 440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=lc1a lab=VCMC}
C {lab_pin.sym} 400 230 0 0 {name=lc1b lab=VSS}
T {decoupling for the adder reset, 2 pF} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=lc2a lab=VCMO}
C {lab_pin.sym} 400 430 0 0 {name=lc2b lab=VSS}
T {decoupling for the CMFB references and output resets, 5 pF} 440 390 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=REFP sim_pinnumber=1}
C {iopin.sym} -300 40 0 0 {name=p2 lab=REFN sim_pinnumber=2}
C {opin.sym} -300 80 0 0 {name=p3 lab=VCMO sim_pinnumber=3}
C {opin.sym} -300 120 0 0 {name=p4 lab=VCMI sim_pinnumber=4}
C {opin.sym} -300 160 0 0 {name=p5 lab=VCMC sim_pinnumber=5}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS sim_pinnumber=6}
