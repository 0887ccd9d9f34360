model core_dc: wg_core gain at every code, third-order term, input common mode, unit resistance
.include @HEADER@
.include @NETLIST@
* The CMFB is frozen in ph2 and its control node is held by the refresh's DC
* relation vctl = vbcm + vocm - vcm through 1 GOhm, as in the core_dc bench.

* Supply, references and phases
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 20u
vcm vcms 0 0.9
rcm vcms vcm 100
vp1 p1 0 0
vp2 p2 0 {vdd}

* Trim code from one swept source
vcode code 0 16
bc4 c4 0 v = {vdd}*floor(v(code)/16 + 0.01)
bc3 c3 0 v = {vdd}*(floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))
bc2 c2 0 v = {vdd}*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
bc1 c1 0 v = {vdd}*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
bc0 c0 0 v = {vdd}*(floor(v(code) + 0.01) - 2*floor(v(code)/2 + 0.01))

* Inputs around vcmi: differential vdif, common-mode offset vcmo
vdif dif 0 dc 0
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

* One RD or RF unit alone, for its resistance at the corner
vunit unit 0 1
xunit unit 0 0 sky130_fd_pr__res_high_po_2p85 l=6.48

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep every code at +-200 mV
echo "model core_dc: 32 codes"
dc vdif -0.2 0.2 0.4 vcode 0 31 1
let vod = v(outp) - v(outn)
let vs = v(xcore.sp) - v(xcore.sn)
let vocm = (v(outp) + v(outn))/2
wrdata codes.txt v(code) v(dif) vod vs vocm
destroy all

* Sweep the input to +-250 mV at code 16
echo "model core_dc: transfer at code 16"
dc vdif -0.25 0.25 0.01
let vod = v(outp) - v(outn)
let vs = v(xcore.sp) - v(xcore.sn)
wrdata transfer.txt v(dif) vod vs
destroy all

* Sweep the input common mode at code 16
echo "model core_dc: input common mode"
dc vdif -0.2 0.2 0.2 vcmo -0.025 0.025 0.025
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
wrdata common_mode.txt v(cmo) v(dif) vod vocm
destroy all

* Unit resistance and operating point
op
let unit_ohm = 1/abs(i(vunit))
let vcmi_v = v(vcmi)
let vs_v = v(xcore.sp)
let vocm_v = (v(outp) + v(outn))/2
print unit_ohm vcmi_v vs_v vocm_v > operating.txt


* CPU time of this run, for the budget
shell PYTHONPATH=@ROOT@/python python3 -m wgain.cputime
.endc
.end
