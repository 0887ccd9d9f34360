stab: local and common-mode loop gain of wg_core, and the vcm step
* Both loops are opened at the core's break pairs with a zero-volt source and
* a zero-amp source (double injection), so the bias is the closed-loop one.
* The phases start with ph2 high, so the op and ac runs see channel 1 amplifying.

.param fph=50e6 tp={1/fph} tnov=0.5n tedge=100p
.param vac=0 iac=0 vacc=0 iacc=0

* Trim code, 0 to 31
.param code=16
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* Supply and references
vdd vdd 0 {vdd}
ib vdd ibias 20u
vcm vcms 0 pwl(0 0.9 0.4u 0.9 0.4002u 0.92)
rcm vcms vcm 100
vinp inps 0 0.9
rinp inps inp 200
vinn inns 0 0.9
rinn inns inn 200
vcalp calps 0 1.0
rcalp calps cal_p 200
vcaln calns 0 0.8
rcaln calns cal_n 200

* Phases, 50 ohm sources; ph2 is high at t = 0
vph1 ph1s 0 pulse(0 {vdd} {tp/2} {tedge} {tedge} {tp/2-tnov-tedge} {tp})
rph1 ph1s ph1 50
vph2 ph2s 0 pulse({vdd} 0 {tp/2-tnov-tedge} {tedge} {tedge} {tp/2+tnov} {tp})
rph2 ph2s ph2 50

* Trim code and idle calibration controls from kit tie cells
xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1
rc4h c4 hi {b4 > 0.5 ? 1 : 1e12}
rc4l c4 lo {b4 > 0.5 ? 1e12 : 1}
rc3h c3 hi {b3 > 0.5 ? 1 : 1e12}
rc3l c3 lo {b3 > 0.5 ? 1e12 : 1}
rc2h c2 hi {b2 > 0.5 ? 1 : 1e12}
rc2l c2 lo {b2 > 0.5 ? 1e12 : 1}
rc1h c1 hi {b1 > 0.5 ? 1 : 1e12}
rc1l c1 lo {b1 > 0.5 ? 1e12 : 1}
rc0h c0 hi {b0 > 0.5 ? 1 : 1e12}
rc0l c0 lo {b0 > 0.5 ? 1e12 : 1}
vss vss 0 0

* Blocks
xbias vdd vss ibias vbp vbpc vbn iref vbcm vcmi wg_bias
xclk vdd vss ph1 ph2 lo p1 p1e p2 p2e clkc wg_clkgen
xs1 vdd vss inp inn cal_p cal_n vcm vcmi ainp ainn p1 p1e p2 lo lo wg_sampler
xs2 vdd vss inp inn cal_p cal_n vcm vcmi ainp ainn p2 p2e p1 lo lo wg_sampler
xcore vdd vss ainp ainn outp outn vcm vbcm vbp vbpc vbn iref p1 p2 c4 c3 c2 c1 c0
+ dp gp dn gn vctl cmg wg_core
cl1 outp vss 500f
cl2 outn vss 500f

* Loop breaks: differential at the second-stage gates, common mode at Mcm
vtp dp gp dc 0 ac {vac}
vtn dn gn dc 0 ac {-vac}
itp vss dp dc 0 ac {iac}
itn vss dn dc 0 ac {-iac}
vtc vctl cmg dc 0 ac {vacc}
itc vss vctl dc 0 ac {iacc}

* DC fixtures for the floating nodes of the frozen phase, 1 GOhm so they act below 1 kHz
* The amplifier inputs sit on the top plates, held here at vcmi. The CM control
* node gets the refresh's DC relation vctl = vbcm + vocm - vcm.
rfp ainp vcmi 1g
rfn ainn vcmi 1g
ehold hold vss vol='v(vbcm) + (v(outp)+v(outn))/2 - v(vcm)'
rhold hold vctl 1g
.ic v(vctl)=0.66

.control
set num_threads=1
save outp outn vctl vcm dp gp dn gn cmg vdd#branch vtp#branch vtc#branch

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
meas ac cm_fast_db find tc_db at=1e5
meas ac f_cm when tc_db=0 fall=1
meas ac ph_cm find tc_ph when tc_db=0 fall=1
let pm_cm_deg = 180 + ph_cm
print pm_cm_deg
let f_cm_mhz = f_cm/1e6
print f_cm_mhz

* CM loop DC gain with its sign: the product of the stage gains at 10 Hz, where the
* refresh relation holds. Negative means negative feedback.
let tc_re = real(tc)
meas ac cm_re10 find tc_re at=10
let cm_dc_gain = -cm_re10
print cm_dc_gain
meas ac cm_fast_mag find vm(tc) at=1e5
print cm_fast_mag

* vcm step of +20 mV at 0.4 us, clocks running, CM control preset near its level
alterparam iacc=0
reset
tran 0.1n 1.4u
let vocm = (v(outp)+v(outn))/2
meas tran vocm_before avg vocm from=0.3u to=0.4u
meas tran vocm_after avg vocm from=1.3u to=1.4u
let vocm_step_mv = (vocm_after - vocm_before)*1000
print vocm_step_mv

* CPU time of this run, for the budget
shell PYTHONPATH=$ROOT/python python3 -m wgain.cputime
.endc
.end
