ota_start: op-amp bias branches started from their zero-current state
.include ../build/netlist/et_bias.spice
.include ../build/netlist/et_int1_ota.spice
.include ../build/netlist/et_int2_ota.spice

.param vdd=1.8 vddd=1.8
.csparam vfinal={vdd}

vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vddd}
xbias vdda 0 ib1 ib2 pd pdb et_bias

* both op-amps with their inputs at the summing-node level, Int1 held in reset
vcmi cmi_s 0 0.5
rcmi cmi_s cmi 50
vcmo cmo_s 0 0.9
rcmo cmo_s cmo 50
von on_s 0 {vddd}
ron on_s on 50
voff off_s 0 0
roff off_s off 50
xi1 vdda 0 cmi cmi o1p o1n cmo ib1 off on off on on off pd pdb et_int1_ota
xi2 vdda 0 cmi cmi o2p o2n cmo ib2 pd et_int2_ota
xl1p o1p 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
xl1n o1n 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
xl2p o2p 0 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
xl2n o2n 0 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1

* clamps on every bias line of both op-amps, released at 1 us: PMOS gate lines at VDDA, NMOS
* gate lines at VSS
.model clamp sw vt=0.9 vh=0.05 ron=10 roff=1e13
vclamp hold 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
s1a ib1 vdda hold 0 clamp
s1b xi1.vcp vdda hold 0 clamp
s1c xi1.vbref vdda hold 0 clamp
s1d xi1.vbn 0 hold 0 clamp
s1e xi1.vcn 0 hold 0 clamp
s1f xi1.vref1 0 hold 0 clamp
s2a ib2 vdda hold 0 clamp
s2b xi2.vbpc vdda hold 0 clamp
s2c xi2.vx 0 hold 0 clamp
s2d xi2.vbn 0 hold 0 clamp
s2e xi2.vbnc 0 hold 0 clamp

.control
set num_threads=1
tran 2n 41u 0 10n
* the last time that any bias line was more than 10 mV from its final value
let worst = 0
foreach line ib1 xi1.vcp xi1.vbref xi1.vbn xi1.vcn xi1.vref1 ib2 xi2.vbpc xi2.vx xi2.vbn xi2.vbnc
  let level = v($line)
  let final = level[length(level)-1]
  let outside = abs(level - final) gt 10m
  let last = vecmax(time * outside)
  if last gt worst
    let worst = last
  end
end
let settle_us = (worst - 1u) * 1e6
if settle_us lt 0
  let settle_us = 0
end
print settle_us
.endc
.end
