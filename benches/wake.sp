wake: et_adc woken from a short and a long sleep, and its current asleep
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

* The clock runs throughout and RST is held high, as in et_seq's WAKE state. PD moves 1 ns after a
* CLK rise, as et_seq's flip-flop moves it: 15 cycles running, 2 asleep, 27 awake, 52 asleep and 27
* awake. The first 15 cycles let VCMO and VCMI settle under the clock's load before the running
* values are read.
vclk clk_s 0 pulse(0 {vddd} 0.499u 2n 2n 498n 1u)
rclk clk_s clk 50
vrst rst 0 {vddd}
vpd pd 0 pwl(0 0 15.501u 0 15.503u {vddd} 17.501u {vddd} 17.503u 0 44.501u 0 44.503u {vddd} 96.501u {vddd} 96.503u 0)
vchop chop 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vddd}

xadc vdda vddd 0 inp inn refp refn clk rst pd chop t0 t1 t2 t3 t4 d et_adc

* the SC CMFB node held at its continuous-time equivalent through the operating point, let go
* at 10 ns
bctl ctl_s 0 v = v(xadc.xint1.xota.vbref) + (v(xadc.v1p) + v(xadc.v1n)) / 2 - v(xadc.vcmo)
.model ctl_release sw vt=0.9 vh=0.05 ron=1 roff=1e13
vctl_hold ctl_hold 0 pwl(0 1.8 10n 1.8 12n 0)
sctl ctl_s xadc.xint1.xota.ctl ctl_hold 0 ctl_release

* The wake is read to 1% of a line, which reltol 1e-3 resolves: at tt it gave 19.25 and 18.40 us
* after the short and the long sleep against 18.78 and 18.75 us at 1e-4, in 2.7 times fewer time
* points. KLU suits this macro-sized matrix.
.options klu reltol=1e-3
* a truncation-error tolerance of 20 against the default 7: at tt the wake 19.19 against 19.25 us
* and the current asleep 0.38690 against 0.38694 uA, in 12% less CPU time
.options trtol=20
.save v(clk) v(pd) v(vdda) i(vdda) i(vddd) i(vrefp) i(vrefn)
+ v(xadc.ib1) v(xadc.ib2) v(xadc.vcmo) v(xadc.vcmi) v(xadc.v1p) v(xadc.v1n) v(xadc.v2p) v(xadc.v2n)
+ v(xadc.xint1.xota.g2p) v(xadc.xint1.xota.g2n) v(xadc.xint1.xota.ctl) v(xadc.xint1.xota.ncm)
+ v(xadc.xint1.xota.vbn) v(xadc.xint1.xota.vcn) v(xadc.xint1.xota.vcp) v(xadc.xint1.xota.vref1)
+ v(xadc.xint1.xota.vbref)
+ v(xadc.xint2.xota.vbpc) v(xadc.xint2.xota.vx) v(xadc.xint2.xota.vbn) v(xadc.xint2.xota.vbnc)
.tran 10n 123.5u 0 50n
.control
set wr_singlescale
set wr_vecnames

* A bias that has not restarted by the end of the short sleep's window fails the row whatever
* follows, so the run ends there and the row reads the window's length.
stop when time > 44.4u
run
meas tran vdd_level find v(vdda) at=15.4u
meas tran ib1_running find v(xadc.ib1) at=15.4u
meas tran ib1_woken find v(xadc.ib1) at=44.4u
if vdd_level - ib1_woken > 0.5 * (vdd_level - ib1_running)
  delete all
  resume
else
  echo "IB1 has not restarted after the short sleep: the run ends at 44.4 us"
end
rusage all
wrdata wake.dat v(clk) v(pd) i(vdda) i(vddd) i(vrefp) i(vrefn)
+ v(xadc.ib1) v(xadc.ib2) v(xadc.vcmo) v(xadc.vcmi) v(xadc.v1p) v(xadc.v1n) v(xadc.v2p) v(xadc.v2n)
+ v(xadc.xint1.xota.g2p) v(xadc.xint1.xota.g2n) v(xadc.xint1.xota.ctl) v(xadc.xint1.xota.ncm)
+ v(xadc.xint1.xota.vbn) v(xadc.xint1.xota.vcn) v(xadc.xint1.xota.vcp) v(xadc.xint1.xota.vref1)
+ v(xadc.xint1.xota.vbref)
+ v(xadc.xint2.xota.vbpc) v(xadc.xint2.xota.vx) v(xadc.xint2.xota.vbn) v(xadc.xint2.xota.vbnc)
.endc
.end
