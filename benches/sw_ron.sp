* signal switch on-resistance, 0.45 to 1.35 V
.include ../build/netlist/et_chop.spice
.include ../build/netlist/et_int1_sc.spice
.include ../build/netlist/et_int2_sc.spice
.include ../build/netlist/et_adder.spice

vdda vdda 0 {vdd}
von on 0 {vddd}
voff off 0 0
vcm cm 0 0.9
vcmi vcmi 0 0.5
vrefp refp 0 1.35
vrefn refn 0 0.45

* sweep node and a 10 mV drop across each switch
vs vs 0 0.9
vdrop vs vsm 10m

* chopper, straight path
xchop vdda 0 p1 cm off off o1 x1o et_chop
va1 vs p1 0
vb1 o1 vsm 0

* Int1 bottom-plate gate
xi1a vdda 0 p2 cm refp refn vcmi s2a s2b o2a o2b off on off off off on off on off on off off off off off et_int1_sc
va2 vs p2 0
vb2 xi1a.bp vsm 0

* Int1 output reset gate
xi1b vdda 0 cm cm refp refn vcmi s3a s3b p3 o3 off off on off off on off on on off off off off off off et_int1_sc
va3 vs p3 0
vb3 o3 vsm 0

* Int2 bottom-plate gate
xi2a vdda 0 p4 cm vcmi s4a s4b o4a o4b off on off off off on off on et_int2_sc
va4 vs p4 0
vb4 xi2a.bp vsm 0

* Int2 bottom-plate short
xi2b vdda 0 cm cm vcmi s5a s5b o5a o5b off off on off on off off on et_int2_sc
va5 vs xi2b.bp 0
vb5 xi2b.bn vsm 0

* Int2 output reset gate
xi2c vdda 0 cm cm vcmi s6a s6b p6 o6 off off on off off on on off et_int2_sc
va6 vs p6 0
vb6 o6 vsm 0

* adder input gate and bottom reset gate
xada vdda 0 p7 cm cm cm cm cm cm vcmi on off off off on y7a y7b et_adder
va7 vs p7 0
vb7 xada.bb0p vsm 0
xadb vdda 0 cm cm cm cm cm cm p8 vcmi off on off on off y8a y8b et_adder
va8 vs p8 0
vb8 xadb.bb0p vsm 0

.dc vs 0.45 1.35 0.01
.control
run
let r1 = 0.01 / abs(i(va1))
let r2 = 0.01 / abs(i(va2))
let r3 = 0.01 / abs(i(va3))
let r4 = 0.01 / abs(i(va4))
let r5 = 0.01 / abs(i(va5))
let r6 = 0.01 / abs(i(va6))
let r7 = 0.01 / abs(i(va7))
let r8 = 0.01 / abs(i(va8))
let chop_kohm = vecmax(r1) / 1000
let int1_bottom_kohm = vecmax(r2) / 1000
let int1_reset_kohm = vecmax(r3) / 1000
let int2_bottom_kohm = vecmax(r4) / 1000
let int2_short_kohm = vecmax(r5) / 1000
let int2_reset_kohm = vecmax(r6) / 1000
let adder_input_kohm = vecmax(r7) / 1000
let adder_reset_kohm = vecmax(r8) / 1000
let worst = vector(8)
let worst[0] = chop_kohm
let worst[1] = int1_bottom_kohm
let worst[2] = int1_reset_kohm
let worst[3] = int2_bottom_kohm
let worst[4] = int2_short_kohm
let worst[5] = int2_reset_kohm
let worst[6] = adder_input_kohm
let worst[7] = adder_reset_kohm
let ron_max_kohm = vecmax(worst)
print chop_kohm int1_bottom_kohm int1_reset_kohm int2_bottom_kohm int2_short_kohm int2_reset_kohm adder_input_kohm adder_reset_kohm
print ron_max_kohm
.endc
.end
