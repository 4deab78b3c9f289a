* Int1 trim array: DAC charge per code step, static, phase 2 held
.include ../build/netlist/et_int1_sc.spice

vdda vdda 0 {vdd}
vhi hi 0 {vddd}
vlo lo 0 0
vcmi vcmi 0 0.5
vcmo cm 0 0.9

* references through the bench's 50 Ohm; the AC step rides on REFP alone, so each
* plate's AC charge is its phase-2 swing from the REFN it was reset to
vrefp refp_src 0 dc 1.35 ac 1
rrefp refp_src refp 50
vrefn refn_src 0 dc 0.45
rrefn refn_src refn 50

* summing nodes held at VCMI; the sources' currents are the charge
vsump sump 0 0.5
vsumn sumn 0 0.5

* DAC decision and trim code, 0 or 1 from the control block, scaled to the gate supply
vcdp cdp 0 0
vcdn cdn 0 0
vct0 ct0 0 0
vct1 ct1 0 0
vct2 ct2 0 0
vct3 ct3 0 0
vct4 ct4 0 0
edp p2dp 0 cdp 0 {vddd}
edpb p2dpb hi 0 cdp {vddd}
edn p2dn 0 cdn 0 {vddd}
ednb p2dnb hi 0 cdn {vddd}
et0 t0 0 ct0 0 {vddd}
et1 t1 0 ct1 0 {vddd}
et2 t2 0 ct2 0 {vddd}
et3 t3 0 ct3 0 {vddd}
et4 t4 0 ct4 0 {vddd}

* phase 2: top plates on the summing nodes, sampling, bridge and reset switches open
xsc vdda 0 cm cm refp refn vcmi sump sumn cm cm lo lo hi hi p2dp p2dpb p2dn p2dnb lo hi
+ t0 t1 t2 t3 t4 et_int1_sc

.control
let w = 2 * pi * 1e3

* codes 0, 16 and 31, each with the P-side DAC at REFP (a) and at REFN (b)
alter vcdp dc = 1
ac lin 1 1k 1k
alter vcdp dc = 0
alter vcdn dc = 1
ac lin 1 1k 1k
alter vct4 dc = 1
alter vcdn dc = 0
alter vcdp dc = 1
ac lin 1 1k 1k
alter vcdp dc = 0
alter vcdn dc = 1
ac lin 1 1k 1k
alter vct0 dc = 1
alter vct1 dc = 1
alter vct2 dc = 1
alter vct3 dc = 1
alter vcdn dc = 0
alter vcdp dc = 1
ac lin 1 1k 1k
alter vcdp dc = 0
alter vcdn dc = 1
ac lin 1 1k 1k

* differential charge of each run, then the swing between the two decisions
let q1a = imag(ac1.i(vsumn) - ac1.i(vsump)) / w
let q1b = imag(ac2.i(vsumn) - ac2.i(vsump)) / w
let q2a = imag(ac3.i(vsumn) - ac3.i(vsump)) / w
let q2b = imag(ac4.i(vsumn) - ac4.i(vsump)) / w
let q3a = imag(ac5.i(vsumn) - ac5.i(vsump)) / w
let q3b = imag(ac6.i(vsumn) - ac6.i(vsump)) / w
let swing0 = q1a - q1b
let swing16 = q2a - q2b
let swing31 = q3a - q3b

* step of t = (16 - code) s over the whole span, and the converter gain at the end codes
let step_pct = 100 * (swing0 - swing31) / (31 * swing16)
let gain_code0_pct = 100 * (swing16 / swing0 - 1)
let gain_code31_pct = 100 * (swing16 / swing31 - 1)
let dac_ff = 1e15 * swing16 / 2
let unit_ff = 1e15 * (swing0 - swing31) / 62
print dac_ff unit_ff gain_code0_pct gain_code31_pct
print step_pct
.endc
.end
