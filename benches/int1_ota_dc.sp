int1_ota_dc: Int1 op-amp alone on a 10 uA bench bias, open-loop DC gain and supply current
.param vdd=1.8 vddd=1.8
.param vcmi=0.5 vcmo=0.9
.include ../build/netlist/et_int1_ota.spice

* clocked copy, first-stage outputs shorted by RST, settles the SC CMFB node
vddat vddat 0 {vdd}
iibt ibt 0 dc 10u
* awake
vpd pd 0 0
vpdb pdb 0 {vddd}
xt vddat 0 inpt innt outpt outnt vcmot ibt p1t p1bt p2t p2bt rstt rstbt pd pdb et_int1_ota
vcmit cmit 0 {vcmi}
rinpt cmit inpt 5k
rinnt cmit innt 5k
xclpt outpt 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xclnt outnt 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

vp1 p1s 0 pulse(0 {vddd} 5n 2n 2n 488n 1u)
vp1b p1bs 0 pulse({vddd} 0 5n 2n 2n 488n 1u)
vp2 p2s 0 pulse(0 {vddd} 505n 2n 2n 488n 1u)
vp2b p2bs 0 pulse({vddd} 0 505n 2n 2n 488n 1u)
rp1 p1s p1t 50
rp1b p1bs p1bt 50
rp2 p2s p2t 50
rp2b p2bs p2bt 50
vrst rsts 0 {vddd}
vrstb rstbs 0 0
rrst rsts rstt 50
rrstb rstbs rstbt 50

* VCMO through the divider's output resistance and decoupling
vcmot0 vcmots 0 {vcmo}
rcmot vcmots vcmot 40k
xcmot vcmot 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=1 m=1

* static copy for AC, frozen in phase 2 with RST low
vddas vddas 0 {vdd}
iibs ibs 0 dc 10u
xs vddas 0 inps inns outps outns vcmos ibs p1z p1bz p2z p2bz rstz rstbz pd pdb et_int1_ota
vp1z p1zs 0 0
vp1bz p1bzs 0 {vddd}
vp2z p2zs 0 {vddd}
vp2bz p2bzs 0 0
vrstz rstzs 0 0
vrstbz rstbzs 0 {vddd}
rp1z p1zs p1z 50
rp1bz p1bzs p1bz 50
rp2z p2zs p2z 50
rp2bz p2bzs p2bz 50
rrstz rstzs rstz 50
rrstbz rstbzs rstbz 50
vcmos0 vcmoss 0 {vcmo}
rcmos vcmoss vcmos 40k
xcmos vcmos 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=1 m=1
xclps outps 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xclns outns 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* differential drive, with a DC-only servo that nulls the output offset
vdm dm 0 dc 0 ac 1
bsrv srvin 0 v = v(outps) - v(outns)
rsrv srvin srv 1e9 noisy=0
csrv srv 0 1
binp inpd 0 v = {vcmi} + 0.5 * (v(dm) - v(srv))
binn innd 0 v = {vcmi} - 0.5 * (v(dm) - v(srv))
rinps inpd inps 5k
rinns innd inns 5k

* SC CMFB node held at the settled value of the clocked copy
vhold hold 0 dc 0
rhold xs.ctl hold 1e8 noisy=0

.control
set num_threads=1

* clocked transient
* a step limit of 20 ns lets ngspice's error control take long steps between the clock edges; at tt
* the gain and current agreed with those of a 2 ns limit to five digits, in 37% of the time
save v(xt.ctl) i(vddat)
tran 2n 40u 0 20n
meas tran ctlhold avg v(xt.ctl) from=39.6u to=39.99u
meas tran idd avg i(vddat) from=30u to=40u
let idd_ua = abs(idd) * 1e6
set idd_ua = "$&idd_ua"
set ctl_hold = "$&ctlhold"
alter vhold dc = ctlhold

* open-loop differential gain at 1 Hz
save all
op
let cmstatic = (v(outps) + v(outns)) / 2
set cmstatic = "$&cmstatic"
ac dec 10 1 10
let adb = db(v(outps) - v(outns))
meas ac gain_db find adb at=1
set gain_db = "$&gain_db"

echo "gain_db = $gain_db"
echo "idd_ua = $idd_ua"
echo "held SC CMFB node $ctl_hold V, static output common mode $cmstatic V"
.endc
.end
