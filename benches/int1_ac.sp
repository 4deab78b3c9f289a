int1_ac: Int1 op-amp, open loop under the integrating phase's load
.param vdd=1.8 vddd=1.8
.param vcmi=0.5 vcmo=0.9 vstep=0.02
.include ../build/netlist/et_bias.spice
.include ../build/netlist/et_int1_ota.spice
.include ../build/netlist/et_int1_sc.spice
.include ../spice/et_int1.spice

* One copy of Int1 runs the clocked transient in its loop and is then frozen in phase 2 for the
* AC and noise analyses. A source's transient function sets the transient's operating point,
* and its dc value, the phase-2 level, sets that of every later analysis.

* the op-amp
vddat vddat 0 {vdd}
* the bias cell on its own supply; IB2 feeds a diode as Int2's would
vbiast vbiast 0 {vdd}
* awake
vpd pd 0 0
vpdb pdb 0 {vddd}
xbiast vbiast 0 ibt ib2t pd pdb et_bias
xib2t ib2t ib2t vbiast vbiast sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xt vddat 0 inpx innx outpt outnt vcmot ibt p1t p1bt p2t p2bt rstt rstbt pd pdb et_int1_ota

vp1 p1s 0 dc 0 pulse(0 {vddd} 5n 2n 2n 488n 1u)
vp1b p1bs 0 dc {vddd} pulse({vddd} 0 5n 2n 2n 488n 1u)
vp2 p2s 0 dc {vddd} pulse(0 {vddd} 505n 2n 2n 488n 1u)
vp2b p2bs 0 dc 0 pulse({vddd} 0 505n 2n 2n 488n 1u)
vrst rsts 0 dc 0 pulse({vddd} 0 3.003u 2n 2n 1 2)
vrstb rstbs 0 dc {vddd} pulse(0 {vddd} 3.003u 2n 2n 1 2)
rp1 p1s p1t 50
rp1b p1bs p1bt 50
rp2 p2s p2t 50
rp2b p2bs p2bt 50
rrst rsts rstt 50
rrstb rstbs rstbt 50

* DAC polarity alternates each cycle so every integration is a full step; held at decision high
vp1d p1ds 0 dc 0 pulse(0 {vddd} 9n 2n 2n 484n 1u)
vp1db p1dbs 0 dc {vddd} pulse({vddd} 0 9n 2n 2n 484n 1u)
vdp dps 0 dc {vddd} pulse(0 {vddd} 509n 2n 2n 484n 2u)
vdpb dpbs 0 dc 0 pulse({vddd} 0 509n 2n 2n 484n 2u)
vdn dns 0 dc 0 pulse(0 {vddd} 1509n 2n 2n 484n 2u)
vdnb dnbs 0 dc {vddd} pulse({vddd} 0 1509n 2n 2n 484n 2u)
rp1d p1ds p1dt 50
rp1db p1dbs p1dbt 50
rdp dps dpt 50
rdpb dpbs dpbt 50
rdn dns dnt 50
rdnb dnbs dnbt 50
vtrim4 trim4t 0 {vddd}
vtrim0 trim0t 0 0

vcmis vcmis 0 {vcmi}
rcmi vcmis vcmit 50
vrefp refps 0 1.35
vrefn refns 0 0.45
rrefp refps refpt 50
rrefn refns refnt 50
vin ins 0 0.9
rinp ins inpt 5k
rinn ins innt 5k

* the SC CMFB node starts where the sampled loop settles, driven by its continuous-time equivalent
* until a clamp lets it go at 10 ns, so twenty cycles settle what is left
.model release sw vt=0.9 vh=0.05 ron=10 roff=1e13
vrelease released 0 dc 0 pwl(0 1.8 10n 1.8 12n 0)
bctlt ctlt 0 v = v(xt.vbref) + (v(outpt) + v(outnt)) / 2 - v(vcmot)
sctlt ctlt xt.ctl released 0 release

* output common-mode step after the operating point is read
vcmot0 vcmots 0 pulse({vcmo} {vcmo+vstep} 22u 10n 10n 1 2)
rcmot vcmots vcmot 40k
xcmot vcmot 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=1 m=1

* the extracted switched-capacitor cell of Int1 at trim code 16, the wires between the cells and
* Int2's sampling load
xsct vddat 0 inpt innt refpt refnt vcmit sumpt sumnt outpt outnt p1t p1dt p1dbt p2t dpt dpbt dnt dnbt rstt rstbt
+ trim0t trim0t trim0t trim0t trim4t et_int1_sc
xwirest 0 sumpt sumnt outpt outnt et_int1_wires
xclp outpt 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
xcln outnt 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1

* The loop is closed for the transient and broken at the op-amp's inputs for the later analyses.
* Broken, the inputs take the differential drive, and the summing nodes end on a replica op-amp's
* inputs, so that they keep the input capacitance they have in the loop. The control section
* moves these links, because ngspice's voltage-controlled switch reads as open in every AC
* analysis, whatever its control.
rlinkp sumpt inpx 1 noisy=0
rlinkn sumnt innx 1 noisy=0
rdrvp drvp inpx 1e13 noisy=0
rdrvn drvn innx 1e13 noisy=0
rrepp sumpt inpr 1e13 noisy=0
rrepn sumnt innr 1e13 noisy=0

* differential drive, with a DC-only servo that nulls the output offset
vdm dm 0 dc 0 ac 1
bsrv srvin 0 v = v(outpt) - v(outnt)
rsrv srvin srv 1e9 noisy=0
csrv srv 0 1
bdrvp drvp 0 v = {vcmi} + 0.5 * (v(dm) - v(srv))
bdrvn drvn 0 v = {vcmi} - 0.5 * (v(dm) - v(srv))

* the replica in phase 2, its inputs set through 1 GOhm where its outputs balance
vddar vddar 0 {vdd}
vbiasr vbiasr 0 {vdd}
xbiasr vbiasr 0 ibr ib2r pd pdb et_bias
xib2r ib2r ib2r vbiasr vbiasr sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xr vddar 0 inpr innr outpr outnr vcmor ibr p1r p1br p2r p2br rstr rstbr pd pdb et_int1_ota
vcmor vcmor 0 {vcmo}
vp1r p1rs 0 0
vp1br p1brs 0 {vddd}
vp2r p2rs 0 {vddd}
vp2br p2brs 0 0
vrstr rstrs 0 0
vrstbr rstbrs 0 {vddd}
rp1r p1rs p1r 50
rp1br p1brs p1br 50
rp2r p2rs p2r 50
rp2br p2brs p2br 50
rrstr rstrs rstr 50
rrstbr rstbrs rstbr 50
bsrvr srvrin 0 v = v(outpr) - v(outnr)
rsrvr srvrin srvr 1e9 noisy=0
csrvr srvr 0 1
bsetp setp 0 v = {vcmi} - 0.5 * v(srvr)
bsetn setn 0 v = {vcmi} + 0.5 * v(srvr)
rsetp setp inpr 1e9 noisy=0
rsetn setn innr 1e9 noisy=0

* SC CMFB nodes held at the settled value once the loop is broken; the low value opens the
* measured copy's loop
vhold hold 0 dc 0
rhold xt.ctl hold 1e13 noisy=0
rholdr xr.ctl hold 1e8 noisy=0

* first-stage CMFB mirror node; the low value opens that loop
vkill kill 0 dc 0
rkill xt.ncm kill 1e15 noisy=0

* common-mode probes
icmo1 0 outpt dc 0 ac 0
icmo2 0 outnt dc 0 ac 0
icmf1 0 xt.g2p dc 0 ac 0
icmf2 0 xt.g2n dc 0 ac 0

* KLU solves the clocked transient and the AC analyses in two thirds of the time with the same
* gain, bandwidth and loop margins; ngspice's noise analysis gives no output under KLU, so the
* noise run goes back to the sparse solver
.options klu

.control
set num_threads=1

* clocked transient
* a step limit of 20 ns lets ngspice's error control take long steps between the clock edges; at tt
* the figures agreed with those of a 2 ns limit to four digits, in 44% of the time
save v(xt.ctl) v(outpt) v(outnt) i(vddat)
tran 2n 42u 0 20n
meas tran ctlhold avg v(xt.ctl) from=19.6u to=19.99u
meas tran idd avg i(vddat) from=10u to=20u
let outcm = (v(outpt) + v(outnt)) / 2
meas tran cm0 find outcm at=23.99u
meas tran cm1 find outcm at=25.99u
meas tran cmend find outcm at=41.99u
let idd_ua = abs(idd) * 1e6
let cm_step_ratio = sqrt(abs((cm1 - cmend) / (cm0 - cmend)))
set idd_ua = "$&idd_ua"
set cm_step_ratio = "$&cm_step_ratio"
set ctl_hold = "$&ctlhold"

* loop broken, SC CMFB node held
alter rlinkp = 1e13
alter rlinkn = 1e13
alter rdrvp = 1
alter rdrvn = 1
alter rrepp = 1
alter rrepn = 1
alter vhold dc = ctlhold
alter rhold = 1e8

* operating point frozen in phase 2
save all
op
let ncm0 = v(xt.ncm)
let cmstatic = (v(outpt) + v(outnt)) / 2
let sumstatic = (v(sumpt) + v(sumnt)) / 2
set cmstatic = "$&cmstatic"
set sumstatic = "$&sumstatic"
alter vkill dc = ncm0

* open-loop differential gain
ac dec 20 1 1g
let vo = v(outpt) - v(outnt)
let adb = db(vo)
let aph = cph(vo) * 180 / pi
meas ac gain_db find adb at=1
meas ac ugb when adb=0
meas ac phu find aph at=ugb
let ugb_mhz = ugb / 1e6
let pm_deg = 180 + phu
set gain_db = "$&gain_db"
set ugb_mhz = "$&ugb_mhz"
set pm_deg = "$&pm_deg"
set wr_singlescale
set wr_vecnames
wrdata open_loop.txt adb aph
alter @vdm[acmag] = 0

* output common-mode loop, from the output impedance with and without it
alter @icmo1[acmag] = 1
alter @icmo2[acmag] = 1
ac dec 20 1 1g
let zcl = (v(outpt) + v(outnt)) / 2
alter rhold = 1e-3
ac dec 20 1 1g
let zol = (v(outpt) + v(outnt)) / 2
let t2 = zol / ac2.zcl - 1
let t2db = db(t2)
let t2ph = cph(t2) * 180 / pi
meas ac cm2f when t2db=0 fall=last
meas ac cm2ph find t2ph at=cm2f
let cm2_pm_deg = 180 + cm2ph
set cm2_pm_deg = "$&cm2_pm_deg"
alter rhold = 1e8
alter @icmo1[acmag] = 0
alter @icmo2[acmag] = 0

* first-stage common-mode loop, the same way at the first-stage outputs
alter @icmf1[acmag] = 1
alter @icmf2[acmag] = 1
ac dec 20 1 1g
let zcl = (v(xt.g2p) + v(xt.g2n)) / 2
alter rkill = 1e-3
ac dec 20 1 1g
let zol = (v(xt.g2p) + v(xt.g2n)) / 2
let t1 = zol / ac4.zcl - 1
let t1db = db(t1)
let t1ph = cph(t1) * 180 / pi
meas ac cm1f when t1db=0 fall=last
meas ac cm1ph find t1ph at=cm1f
let cm1_pm_deg = 180 + cm1ph
set cm1_pm_deg = "$&cm1_pm_deg"
alter rkill = 1e15
alter @icmf1[acmag] = 0
alter @icmf2[acmag] = 0

* input-referred noise density at 100 kHz
alter @vdm[acmag] = 1
option sparse
noise v(outpt, outnt) vdm lin 1 100k 100k
let noise_nv = inoise_spectrum * 1e9

echo "gain_db = $gain_db"
echo "ugb_mhz = $ugb_mhz"
echo "pm_deg = $pm_deg"
echo "cm1_pm_deg = $cm1_pm_deg"
echo "cm2_pm_deg = $cm2_pm_deg"
echo "cm_step_ratio = $cm_step_ratio"
echo "idd_ua = $idd_ua"
echo "noise_nv = $&noise_nv"
echo "held SC CMFB node $ctl_hold V, static output common mode $cmstatic V, summing nodes $sumstatic V"
.endc
.end
