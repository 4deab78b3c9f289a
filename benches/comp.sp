comp: comparator decision inside its LATCH window at 0.1 mV, and D held through phase 2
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

.param vdd=1.8 vddd=1.8
.param over=100u
.csparam half={vddd/2}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp refp_s 0 1.35
rrefp refp_s refp 50
vrefn refn_s 0 0.45
rrefn refn_s refn 50
vinp inp_s 0 0.9
rinp inp_s inp 5k
vinn inn_s 0 0.9
rinn inn_s inn 5k
vchop chop 0 0
vt0 t0 0 0
vt4 t4 0 {vddd}
vpd pd 0 0

* the macro as in et_adc, with the comparator's inputs taken from the testbench so that the
* clock generator, the DAC gating and the phase lines carry their real loads
xbias vdda 0 ib1 ib2 pdi pdib et_bias
xvcm refp refn vcmo vcmi vcmc 0 et_vcm
xchop vdda 0 inp inn chop pdi up un et_chop
xint1 vdda 0 up un refp refn vcmi vcmo ib1 v1p v1n p1 p1b p1d p1db p2 p2b p2dp p2dpb p2dn p2dnb rsti rstib
+ pdi pdib t0 t0 t0 t0 t4 et_int1
xint2 vdda 0 v1p v1n vcmi vcmo ib2 v2p v2n p1 p1d p1db p2 p2d p2db rsti rstib pdi et_int2
xadd vdda 0 up un v1p v1n v2p v2n vcmo vcmc p1d p1db p2 p2d p2db yp yn et_adder
xclk vddd 0 clk d db rst pd p1 p1b p1d p1db p2 p2b p2d p2db p2dp p2dpb p2dn p2dnb latch rsti rstib pdi pdib et_clkgen
xcomp vdda 0 cp cn latch d db et_comp

* wire loads of et_adc
cup up 0 30f
cun un 0 30f
cyp yp 0 10f
cyn yn 0 10f
cp1 p1 0 60f
cp1d p1d 0 80f
cp2 p2 0 60f
cp2d p2d 0 40f
clatch latch 0 10f
cd d 0 10f
cdb db 0 10f

* comparator inputs at the adder's reset level through its source impedance, the adder's own
* 310 fF a side; the sign of each cycle's 0.1 mV is set during phase 2 of the cycle before
* decisions: + + - - +, so each sign follows each sign
vcm cm 0 0.55
ecp cps cm sgn 0 0.5
ecn cns cm sgn 0 -0.5
vsgn sgn 0 pwl(0 {over} 3.1u {over} 3.102u {-over} 5.1u {-over} 5.102u {over})
rcp cps cp 20k
rcn cns cn 20k
xccp cp 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3 MF=1 m=1
xccn cn 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3 MF=1 m=1

* clock; reset for the first two cycles so that every block starts from its reset state
vclk clk_s 0 pulse(0 {vddd} 0.499u 2n 2n 498n 1u)
rclk clk_s clk 50
vrst rst 0 pwl(0 {vddd} 1.501u {vddd} 1.503u 0)

* 0.1 mV must be resolved: the default reltol leaves about 0.2 mV of numerical imbalance, and
* 1e-5 about a tenth of that. Against 1e-6 it moved the margin by 12 ps at tt and 6 ps at ff_hot,
* with the same decisions, in half the time.
.options reltol=1e-5 vntol=1e-9 abstol=1e-15
* KLU solves this macro-sized matrix faster; the deck runs no .noise
.options klu
* a truncation-error tolerance of 20 against the default 7: at tt the same decisions, the margin
* 3.313 against 3.304 ns, in 19% less CPU time
.options trtol=20
* with a step limit of 5 ns between the edges, tt gave the decisions and margin of a 1 ns limit
.tran 1n 7.1u 0 5n
.control
set num_threads=1
save v(latch) v(d) v(xcomp.outa) v(xcomp.outb)
run

* cycles 1 to 5: the window opens as P1 falls, near 1 us after each rise at 0.5 us
let expect = vector(5)
let expect[0] = 1
let expect[1] = 1
let expect[2] = -1
let expect[3] = -1
let expect[4] = 1
let errors = 0
let margin = 1e3
let window = 1e3
let split = v(xcomp.outb) - v(xcomp.outa)
let k = 0
while k lt 5
  let opens = 1.9u + k * 1u
  let closes = opens + 0.4u
  meas tran t_open when v(latch)=$&half rise=1 from=$&opens to=$&closes
  meas tran t_shut when v(latch)=$&half fall=1 from=$&opens to=$&closes
  let t_split = 1
  if expect[k] gt 0
    meas tran t_split when split=$&half cross=1 from=$&t_open to=$&closes
  else
    meas tran t_split when split=-$&half cross=1 from=$&t_open to=$&closes
  end
  let slack = (t_shut - t_split) * 1e9
  let width = (t_shut - t_open) * 1e9
  if slack lt margin
    let margin = slack
  end
  if width lt window
    let window = width
  end

  * D in phase 2, at the next CLK rise plus 100 ns (where the decimation reads it), and just
  * before the next window
  foreach delay 0.25e-6 0.6e-6 0.95e-6
    let at_time = t_shut + $delay
    meas tran dlevel find v(d) at=$&at_time
    let right = (dlevel gt $&half) eq (expect[k] gt 0)
    let errors = errors + 1 - right
  end
  let k = k + 1
end
echo "errors = $&errors"
echo "margin_ns = $&margin"
echo "window_ns = $&window"
.endc
.end
