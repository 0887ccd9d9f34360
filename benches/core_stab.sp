stab: local and common-mode loop gain of wg_core alone
* The core's loop-break pairs are separate ports here, opened with a zero-volt
* source and a zero-amp source each (double injection). Each input sits on the
* amplifying channel's 1.2 pF, the outputs carry 500 fF and the comparator's
* front end, and wg_bias turns the bias current into the core's gate voltages,
* so every current follows the corner. p2 is held high, as while channel 1
* amplifies.
.include $ROOT/spice/wg_bias.spice

.param vac=0 iac=0 vacc=0 iacc=0

* Trim code, 0 to 31
.param code=16
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* Supply, references and bias
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 20u
vcm vcms 0 0.9
rcm vcms vcm 100

* CMFB phases, p2 high, through 50 ohm
vp1 p1s 0 0
rp1 p1s p1 50
vp2 p2s 0 {vdd}
rp2 p2s p2 50

* Trim code through 1 kOhm
vhi his 0 {vdd}
rc4h c4 his {b4 > 0.5 ? 1000 : 1e12}
rc4l c4 vss {b4 > 0.5 ? 1e12 : 1000}
rc3h c3 his {b3 > 0.5 ? 1000 : 1e12}
rc3l c3 vss {b3 > 0.5 ? 1e12 : 1000}
rc2h c2 his {b2 > 0.5 ? 1000 : 1e12}
rc2l c2 vss {b2 > 0.5 ? 1e12 : 1000}
rc1h c1 his {b1 > 0.5 ? 1000 : 1e12}
rc1l c1 vss {b1 > 0.5 ? 1e12 : 1000}
rc0h c0 his {b0 > 0.5 ? 1000 : 1e12}
rc0l c0 vss {b0 > 0.5 ? 1e12 : 1000}

* Bias and core
xbias vdd vss ibias vbp vbpc vbn iref vbcm vcmi wg_bias
xcore vdd vss ainp ainn outp outn vcm vbcm vbp vbpc vbn iref p1 p2 c4 c3 c2 c1 c0
+ dp gp dn gn vctl cmg wg_core

* Amplifying channel: four 300 fF units a side, bottom plates on vcm
xcp1 ainp vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcp2 ainp vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcp3 ainp vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcp4 ainp vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcn1 ainn vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcn2 ainn vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcn3 ainn vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcn4 ainn vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* Top plates held at vcmi for DC only, 1 GOhm acts below 1 kHz
rfp ainp vcmi 1g
rfn ainn vcmi 1g

* Loads: 500 fF and the comparator front end's two units a side
cl1 outp vss 500f
cl2 outn vss 500f
xfp1 outp vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xfp2 outp vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xfn1 outn vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xfn2 outn vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Loop breaks: differential at the second-stage gates, common mode at the actuator
vtp dp gp dc 0 ac {vac}
vtn dn gn dc 0 ac {-vac}
itp vss dp dc 0 ac {iac}
itn vss dn dc 0 ac {-iac}
vtc vctl cmg dc 0 ac {vacc}
itc vss vctl dc 0 ac {iacc}

* The CM control node gets the refresh's DC relation vctl = vbcm + vocm - vcm
ehold hold vss vol='v(vbcm) + (v(outp)+v(outn))/2 - v(vcm)'
rhold hold vctl 1g

.control
set num_threads=1
save outp outn vctl dp gp dn gn cmg vtp#branch vtc#branch

* Local loop, voltage then current injection
alterparam vac=1
reset
ac dec 20 1e3 1e10
let vx = v(dp)
let vy = v(gp)
setplot ac1
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e3 1e10
let iy = i(vtp)
let ix = 1 - iy
let tv = -ac1.vx/ac1.vy
let ti = ix/iy
let tl = (tv*ti - 1)/(tv + ti + 2)
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
meas ac local_dc_db find tl_db at=1e3
meas ac f_local when tl_db=0 fall=1
meas ac ph_local find tl_ph when tl_db=0 fall=1
let pm_local_deg = 180 + ph_local
print pm_local_deg
let f_local_mhz = f_local/1e6
print f_local_mhz
print local_dc_db

* CM loop, voltage then current injection
alterparam iac=0
alterparam vacc=1
reset
ac dec 20 10 1e10
let vx = v(vctl)
let vy = v(cmg)
setplot ac3
alterparam vacc=0
alterparam iacc=1
reset
ac dec 20 10 1e10
let iy = i(vtc)
let ix = 1 - iy
let tv = -ac3.vx/ac3.vy
let ti = ix/iy
let tc = (tv*ti - 1)/(tv + ti + 2)
let tc_db = db(tc)
let tc_ph = 180/pi*cph(tc)
meas ac f_cm when tc_db=0 fall=1
meas ac ph_cm find tc_ph when tc_db=0 fall=1
let pm_cm_deg = 180 + ph_cm
print pm_cm_deg

* CPU time of this run, for the budget
shell PYTHONPATH=$ROOT/python python3 -m wgain.cputime
.endc
.end
