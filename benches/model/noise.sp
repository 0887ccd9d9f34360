model noise: .noise of wg_core at code 16 and of a sampling channel tracking the calibration input
.include @HEADER@
.include @NETLIST@
* KLU gives wrong .noise results, so the sparse solver is chosen.
.option sparse

* Supply, references and phases
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 20u
vcm vcms 0 0.9
rcm vcms vcm 100
vp1 p1 0 0
vp2 p2 0 {vdd}
xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1

* Core inputs around vcmi
vdif dif 0 dc 0 ac 1
einp ainp 0 vol='v(vcmi) + v(dif)/2'
einn ainn 0 vol='v(vcmi) - v(dif)/2'

* Core with its bias, code 16, CMFB frozen as in core_dc
xbias vdd vss ibias vbp vbpc vbn iref vbcm vcmi wg_bias
xcore vdd vss ainp ainn outp outn vcm vbcm vbp vbpc vbn iref p1 p2 hi lo lo lo lo
+ dp dp dn dn vctl vctl wg_core
cl1 outp vss 500f
cl2 outn vss 500f
ehold hold vss vol='v(vbcm) + (v(outp)+v(outn))/2 - v(vcm)'
rhold hold vctl 1g

* Channel 1 tracking the calibration input in polarity 0
* Its amplifier side is held at vcmi, where the other channel keeps it. The
* bootstrapped signal switch has no DC operating point while tracking, so the
* calibration path is the one analysed.
vcalp calps 0 1.0 ac 0.5
rcalp calps cal_p 200
vcaln calns 0 0.8 ac -0.5
rcaln calns cal_n 200
etop topp 0 vol='v(vcmi)'
etopn topn 0 vol='v(vcmi)'
xs1 vdd vss cal_p cal_n cal_p cal_n vcm vcmi topp topn hi hi lo hi lo wg_sampler

* Differential charge voltage on the sampling capacitors
eplates plates 0 vol='v(xs1.bottom_p) - v(xs1.top_p) - v(xs1.bottom_n) + v(xs1.top_n)'
rplates plates 0 1meg

.control
set num_threads=1
echo "model noise: core"
noise v(outp,outn) vdif dec 20 1k 100g 1
setplot noise2
print all > core_noise.txt
echo "model noise: sampler"
noise v(plates) vcalp dec 20 1k 1t 1
setplot noise4
print all > sampler_noise.txt


* CPU time of this run, for the budget
shell PYTHONPATH=@ROOT@/python python3 -m wgain.cputime
.endc
.end
