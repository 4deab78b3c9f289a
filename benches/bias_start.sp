bias reference start-up, output currents and line regulation
.include ../build/netlist/et_bias.spice

.param vdd=1.8
.param vlow=1.62 vhigh=1.98
.csparam vfinal={vdd}
.csparam vlowc={vlow}
.csparam vhighc={vhigh}

* supply, reshaped by each run
vsup vdda 0 pwl(0 0 1u {vdd})

* op-amp bias diodes
vm1 vdda load1 0
xpl1 IB1 IB1 load1 vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
vm2 vdda load2 0
xpl2 IB2 IB2 load2 vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* awake, PDB on the ramping supply as et_clkgen's inverter would give it
vpd pd 0 0
xbias vdda 0 IB1 IB2 pd vdda et_bias

* clamps that hold the core in its zero-current state until they are released
.model clamp sw vt=0.9 vh=0.05 ron=10 roff=1e13
vclamp hold 0 pwl(0 0 1 0)
sgp xbias.pg vdda hold 0 clamp
sgc xbias.vcp vdda hold 0 clamp
sgn xbias.ng 0 hold 0 clamp
sgm xbias.vcn 0 hold 0 clamp

.control
set num_threads=1
save i(vm1) i(vm2) @m.xbias.xmn11.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmn12.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmn13.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmn14.msky130_fd_pr__nfet_01v8[id]

* fast ramp
alter @vsup[pwl] = [ 0 0 1u $&vfinal ]
tran 10n 101u 0 20n uic
let ib1 = i(vm1)
let final = ib1[length(ib1)-1]
let outside = abs(ib1 - final) gt 0.05 * abs(final)
let last_outside = vecmax(time * outside)
let settle = vecmin(time + (time le last_outside)) - 1u
if settle < 0
  let settle = 0
end
* a reference that never starts reads as 1000 us
if final < 2u
  let settle = 1m
end
set settle_fast = "$&settle"
let ib1_ua = final * 1e6
let ib2_ua = i(vm2)[length(ib1)-1] * 1e6
let startup = @m.xbias.xmn11.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xmn12.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xmn13.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xmn14.msky130_fd_pr__nfet_01v8[id]
let startup_off_pct = abs(startup[length(startup)-1]) / final * 100
print ib1_ua
print ib2_ua
print startup_off_pct

* slow ramp
alter @vsup[pwl] = [ 0 0 1m $&vfinal ]
tran 100n 1.1m 0 200n uic
let ib1 = i(vm1)
let final = ib1[length(ib1)-1]
let outside = abs(ib1 - final) gt 0.05 * abs(final)
let last_outside = vecmax(time * outside)
let settle = vecmin(time + (time le last_outside)) - 1m
if settle < 0
  let settle = 0
end
if final < 2u
  let settle = 1m
end
let settle_us = settle * 1e6
if $settle_fast > settle
  let settle_us = $settle_fast * 1e6
end
print settle_us

* dead core at the final supply, released at 1 us
alter @vsup[pwl] = [ 0 $&vfinal 1 $&vfinal ]
alter @vclamp[pwl] = [ 0 $&vfinal 1u $&vfinal 1.001u 0 ]
tran 1n 41u 0 5n
let ib1 = i(vm1)
let final = ib1[length(ib1)-1]
let held = ib1[1]
let outside = abs(ib1 - final) gt 0.05 * abs(final)
let last_outside = vecmax(time * outside)
let dead_start_us = (vecmin(time + (time le last_outside)) - 1u) * 1e6
if final < 2u
  let dead_start_us = 1000
end
let held_ua = abs(held) * 1e6
print held_ua
print dead_start_us
alter @vclamp[pwl] = [ 0 0 1 0 ]

* line, settled at the high supply then at the low one
alter @vsup[pwl] = [ 0 0 1u $&vhighc 100u $&vhighc 110u $&vlowc ]
tran 10n 200u 0 50n uic
let ib1 = i(vm1)
let high = vecmax(ib1 * (time gt 90u) * (time lt 99u))
let low = ib1[length(ib1)-1]
let line_pct = abs(low - high) / high * 100
if low < 2u
  let line_pct = 100
end
print line_pct
.endc
.end
