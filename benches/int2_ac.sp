int2 op-amp, open loop under the integrating-phase load
.include ../build/netlist/et_bias.spice
.include ../build/netlist/et_int2_ota.spice
.param vdd=1.8 vddd=1.8

* supply, bias cell on its own supply, and output common-mode reference
vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
* awake
vpd pd 0 0
vpdb pdb 0 {vddd}
xbias vbias 0 ib1x ib pd pdb et_bias
xib1x ib1x ib1x vbias vbias sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
vcmo_src cmo_src 0 0.9 ac 1
rcmo cmo_src vcmo 40k
xccmo vcmo 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

xota vdda 0 inp inn outp outn vcmo ib pd et_int2_ota

* differential drive, AC only
vinp sig_p 0 0.5 ac 0.5
vinn sig_n 0 0.5 ac 0.5 180
rinp sig_p acp 50
rinn sig_n acn 50
cbigp acp inp 1
cbign acn inn 1

* The capacitors alone give the inputs no DC level, so a servo with unity DC gain holds them
* at 0.5 V and cancels any offset. The large resistors open it above a fraction of a hertz.
vcmi cmi 0 0.5
esrvp srvp cmi outn outp 0.5
esrvn srvn cmi outp outn 0.5
rsrvp srvp inp 1e12
rsrvn srvn inn 1e12

* integrating-phase load, feedback side held at the input DC level
rfbp inp sump 1e12
rfbn inn sumn 1e12
vcs cs_src 0 0.9
rcsp cs_src csp 50
rcsn cs_src csn 50
xcs2p sump csp sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xcs2n sumn csn sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xci2p sump outn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xci2n sumn outp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

* second copy in the reset state for the supply current: outputs shorted, inputs at VCMI
vdda2 vdda2 0 pwl(0 0 1u {vdd})
vbias2 vbias2 0 pwl(0 0 1u {vdd})
xbias2 vbias2 0 ib1y ib2 pd pdb et_bias
xib1y ib1y ib1y vbias2 vbias2 sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
rin2p cmi in2p 50
rin2n cmi in2n 50
rsh2 out2p out2n 1
xcl2p out2p 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcl2n out2n 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xrst vdda2 0 in2p in2n out2p out2n vcmo ib2 pd et_int2_ota

.save v(inp) v(inn) v(outp) v(outn) v(vcmo) i(vdda2)

.control
set num_threads=1

ac dec 40 1 2e9
let ad = (v(outp) - v(outn)) / (v(inp) - v(inn))
let ad_db = db(ad)
let ad_ph = 180 * cph(ad) / pi
meas ac ugb_hz when ad_db=0 fall=1 > /dev/null
meas ac ph_ugb find ad_ph at=ugb_hz > /dev/null

* Both CMFB pairs compare an output with VCMO, so the response from VCMO to the output common
* mode is T/(1+T) and the loop gain T follows from it without opening the cell. The split tails
* make the VCMO path slightly weaker than the sense path, so T reads low at DC. The margin stays
* within about 7 degrees of the loop opened at the CMFB gates.
let hcm = (v(outp) + v(outn)) / (2 * v(vcmo))
let tcm = hcm / (1 - hcm)
let tcm_db = db(tcm)
let tcm_ph = 180 * cph(tcm) / pi
meas ac cm_ugb_hz when tcm_db=0 fall=1 > /dev/null
meas ac cm_ph find tcm_ph at=cm_ugb_hz > /dev/null

let gain_db = ad_db[0]
let ugb_mhz = ugb_hz / 1e6
let pm_deg = 180 + ph_ugb
let cm_pm_deg = 180 + cm_ph
echo "gain_db = $&gain_db"
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"

tran 10n 20u
meas tran idd_avg avg i(vdda2) from=15u to=20u > /dev/null
let idd_ua = abs(idd_avg) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
