core_dc: wg_core with wg_bias, DC gain at code 16 against input common mode
* The CMFB is frozen in ph2 and its control node is held by the refresh's DC
* relation vctl = vbcm + vocm - vcm through 1 GOhm, as in the stab bench.

* Supply, references and phases
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 20u
vcm vcms 0 0.9
rcm vcms vcm 100
vp1 p1 0 0
vp2 p2 0 {vdd}

* Code 16
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

* Inputs around vcmi: differential vdif, common-mode offset vcmo
vdif dif 0 dc 0 ac 1
vcmo cmo 0 0
einp ainp 0 vol='v(vcmi) + v(cmo) + v(dif)/2'
einn ainn 0 vol='v(vcmi) + v(cmo) - v(dif)/2'

* Blocks
xbias vdd vss ibias vbp vbpc vbn iref vbcm vcmi wg_bias
xcore vdd vss ainp ainn outp outn vcm vbcm vbp vbpc vbn iref p1 p2 c4 c3 c2 c1 c0
+ dp dp dn dn vctl vctl wg_core
cl1 outp vss 500f
cl2 outn vss 500f

* CM refresh relation
ehold hold vss vol='v(vbcm) + (v(outp)+v(outn))/2 - v(vcm)'
rhold hold vctl 1g

.control
set num_threads=1

* Sweep the differential input at three common modes
echo "core_dc: gain at code 16 against input common mode"
dc vdif -0.2 0.2 0.2 vcmo -0.025 0.025 0.025
let vod = v(outp) - v(outn)
let gain_lo = (vod[2] - vod[0])/0.4
let gain_mid = (vod[5] - vod[3])/0.4
let gain_hi = (vod[8] - vod[6])/0.4
let gain = gain_mid
print gain
let offset_mv = 1000*vod[4]
print offset_mv
let gain_cm_pct = 100*(gain_hi - gain_lo)/gain_mid
print gain_cm_pct

* Trim range and the steps either side of code 16
let vsup = v(vdd)[0]
set supply = "$&vsup"
set gain16 = "$&gain"
alter vc4 dc=0
dc vdif -0.2 0.2 0.4
let gain_code0 = (v(outp)[1] - v(outn)[1] - v(outp)[0] + v(outn)[0])/0.4
print gain_code0
alter vc4 dc=$supply
alter vc3 dc=$supply
alter vc2 dc=$supply
alter vc1 dc=$supply
alter vc0 dc=$supply
dc vdif -0.2 0.2 0.4
let gain_code31 = (v(outp)[1] - v(outn)[1] - v(outp)[0] + v(outn)[0])/0.4
print gain_code31
alter vc4 dc=0
dc vdif -0.2 0.2 0.4
let gain_code15 = (v(outp)[1] - v(outn)[1] - v(outp)[0] + v(outn)[0])/0.4
let step_below_pct = 100*(gain_code15/$gain16 - 1)
print step_below_pct
alter vc4 dc=$supply
alter vc3 dc=0
alter vc2 dc=0
alter vc1 dc=0
dc vdif -0.2 0.2 0.4
let gain_code17 = (v(outp)[1] - v(outn)[1] - v(outp)[0] + v(outn)[0])/0.4
let step_above_pct = 100*(1 - gain_code17/$gain16)
print step_above_pct
alter vc0 dc=0
destroy all

* Amplifier input capacitance per side, differential drive at 1 MHz
ac lin 1 1meg 1meg
let cin_ff = abs(imag(i(einp)))/(2*pi*1meg*0.5)/1f
print cin_ff
destroy all

* Operating point at zero input
op
let vocm = (v(outp)+v(outn))/2
print vocm
let vcmi_v = v(vcmi)
print vcmi_v
let vs_v = v(xcore.sp)
print vs_v
let vd_v = v(dp)
print vd_v
let vctl_v = v(vctl)
print vctl_v
let iref_v = v(iref)
print iref_v
.endc
.end
