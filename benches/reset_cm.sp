* summing-node common mode in the first integrations after reset
.include ../build/netlist/et_bias.spice
.include ../build/netlist/et_vcm.spice
.include ../build/netlist/et_chop.spice
.include ../build/netlist/et_int1_ota.spice
.include ../build/netlist/et_int1_sc.spice
.include ../build/netlist/et_int2_ota.spice
.include ../build/netlist/et_int2_sc.spice
.include ../build/netlist/et_adder.spice
.include ../build/netlist/et_comp.spice
.include ../build/netlist/et_clkgen.spice
.include ../spice/et_int1.spice
.include ../spice/et_int2.spice
.include ../spice/et_adc.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp refp_s 0 1.35
rrefp refp_s refp 50
vrefn refn_s 0 0.45
rrefn refn_s refn 50

* +0.7 FS through 5 kOhm a side
vinp inp_s 0 1.215
rinp inp_s inp 5k
vinn inn_s 0 0.585
rinn inn_s inn 5k

* clock; reset held for twelve cycles from power-up, as before a first conversion, then released
* on the rise that starts the first counted cycle
vclk clk_s 0 pulse(0 {vddd} 0.499u 2n 2n 498n 1u)
rclk clk_s clk 50
vrst rst 0 pwl(0 {vddd} 12.501u {vddd} 12.503u 0)
vpd pd 0 0
vchop chop 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vddd}

xadc vdda vddd 0 inp inn refp refn clk rst pd chop t0 t1 t2 t3 t4 d et_adc

* KLU solves this macro-sized matrix faster; the deck runs no .noise
.options klu
* a truncation-error tolerance of 20 against the default 7: at tt the summing-node deviation
* moved from 17.4299 to 17.4306 mV in 39% less CPU time
.options trtol=20
* with a step limit of 20 ns between the edges, tt gave the levels of a 5 ns limit to 0.02 mV
.tran 5n 16.5u 0 20n
.control
save v(xadc.vcmi) v(xadc.vcmo) v(xadc.xint1.sump) v(xadc.xint1.sumn) v(xadc.xint2.sump) v(xadc.xint2.sumn) v(xadc.v1p) v(xadc.v1n) v(xadc.v2p) v(xadc.v2n)
run
let sum1 = (v(xadc.xint1.sump) + v(xadc.xint1.sumn)) / 2 - v(xadc.vcmi)
let sum2 = (v(xadc.xint2.sump) + v(xadc.xint2.sumn)) / 2 - v(xadc.vcmi)
let out1 = (v(xadc.v1p) + v(xadc.v1n)) / 2 - v(xadc.vcmo)
let out2 = (v(xadc.v2p) + v(xadc.v2n)) / 2 - v(xadc.vcmo)
* end of reset, then the ends of the first three integrations
meas tran out1_release find out1 at=12.49u
meas tran out2_release find out2 at=12.49u
meas tran sum1_a find sum1 at=13.49u
meas tran sum1_b find sum1 at=14.49u
meas tran sum1_c find sum1 at=15.49u
meas tran sum2_a find sum2 at=13.49u
meas tran sum2_b find sum2 at=14.49u
meas tran sum2_c find sum2 at=15.49u
let worst = vector(6)
let worst[0] = abs(sum1_a)
let worst[1] = abs(sum1_b)
let worst[2] = abs(sum1_c)
let worst[3] = abs(sum2_a)
let worst[4] = abs(sum2_b)
let worst[5] = abs(sum2_c)
let sum_cm_dev_mv = vecmax(worst) * 1000
let out_cm_dev_mv = max(abs(out1_release), abs(out2_release)) * 1000
print sum_cm_dev_mv
print out_cm_dev_mv
.endc
.end
