core_step: amplify-phase settling and output common mode for +-200 and +-250 mV steps
* Supply is up from the start with the CM control node near its settled level,
* and the input stays at zero for 400 ns. Then one phase each of
* 0, +200, 0, -200, 0, +250, 0, -250, +250, -250, 0, 0, -250, +250 mV, so each
* level is amplified after a zero sample and the full-scale pairs after one of
* the other sign. The last two amplify phases, a 1 V output step on each
* channel, are held for whole periods to give the settled level.

.param fphase=50e6 tp={1/fphase} tnov=0.5n tedge=100p pw={tp/2-tnov-tedge}
.param tb=400n h={tp/2} k0={floor(tb/tp+0.5)}
.param thold={ceil(9*pw/tp)*tp}

* Trim code, 0 to 31
.param code=16
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* Supply and references
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 20u
vcm vcms 0 0.9
rcm vcms vcm 100
vcalp calps 0 1.0
rcalp calps cal_p 200
vcaln calns 0 0.8
rcaln calns cal_n 200

* Phases: ph1 rises at k tp, ph2 at k tp + tp/2; the last of each is held
vph1a ph1s ph1b pulse(0 {vdd} 0 {tedge} {tedge} {pw} {tp} {k0+7})
vph1b ph1b 0 pulse(0 {vdd} {(k0+7)*tp} {tedge} {tedge} {pw+thold} {2*thold+tp} 1)
rph1 ph1s ph1 50
vph2a ph2s ph2b pulse(0 {vdd} {tp/2} {tedge} {tedge} {pw} {tp} {k0+7})
vph2b ph2b 0 pulse(0 {vdd} {(k0+7)*tp+tp/2+thold} {tedge} {tedge} {pw+thold} {2*thold+tp} 1)
rph2 ph2s ph2 50

* Input level by phase, changing 0.2 ns into each phase
.func level(u) = u < 1 ? 0 : u < 2 ? 0.2 : u < 3 ? 0 : u < 4 ? -0.2 : u < 5 ? 0
+ : u < 6 ? 0.25 : u < 7 ? 0 : u < 8 ? -0.25 : u < 9 ? 0.25 : u < 10 ? -0.25
+ : u < 12 ? 0 : u < 13 ? -0.25 : u < 14 ? 0.25 : u < 15+thold/h ? -0.25 : 0
binp inps 0 v = 0.9 + level((time - tb - 0.2n)/h)/2
rinp inps inp 200
binn inns 0 v = 0.9 - level((time - tb - 0.2n)/h)/2
rinn inns inn 200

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

* Blocks
xbias vdd vss ibias vbp vbpc vbn iref vbcm vcmi wg_bias
xclk vdd vss ph1 ph2 lo p1 p1e p2 p2e clkc wg_clkgen
xs1 vdd vss inp inn cal_p cal_n vcm vcmi ainp ainn p1 p1e p2 lo lo wg_sampler
xs2 vdd vss inp inn cal_p cal_n vcm vcmi ainp ainn p2 p2e p1 lo lo wg_sampler
xcore vdd vss ainp ainn outp outn vcm vbcm vbp vbpc vbn iref p1 p2 c4 c3 c2 c1 c0
+ dp dp dn dn vctl vctl wg_core
cl1 outp vss 500f
cl2 outn vss 500f
.ic v(vctl)=0.66

.control
set num_threads=1
save vdd outp outn dp dn vctl p1e p2e ainp ainn vcmi ph1s
tran 20p 770n

* Period from the phase source, since .param values do not reach this block
meas tran tp_meas trig v(ph1s) val=0.9 rise=1 targ v(ph1s) val=0.9 rise=2
let tp = floor(tp_meas*1e12+0.5)*1e-12
let h = tp/2
let pw = h - 0.6n
let thold = ceil(9*pw/tp)*tp
let k0 = floor(400e-9/tp+0.5)

* Waveforms
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata wave.txt vod vocm v(dp) v(dn) v(vctl) v(p1e) v(p2e) v(ainp) v(ainn) v(vcmi)

* Read each amplified level near its phase end and at the early phase's fall
compose levels values 0 200 0 (-200) 0 250 0 (-250) 250 (-250) 0 0
let vhalf = v(vdd)[0]/2
let step_drift_mv = 0
let vocm_end_max = 0
let vocm_end_min = 10
let n = 1
while n < 10
  let lev = levels[n]
  if abs(lev) > 0
    let tend = 400e-9 + (n+2)*h - 0.5e-9
    let tstart = tend - pw + 0.4e-9
    let ch = 1 + n - 2*floor(n/2)
    if ch = 1
      meas tran tearly when v(p2e)=$&vhalf fall=1 td=$&tstart
    else
      meas tran tearly when v(p1e)=$&vhalf fall=1 td=$&tstart
    end
    let t2 = tend - 2e-9
    let t1 = tend - 1e-9
    let t05 = tend - 0.5e-9
    let t02 = tend - 0.2e-9
    meas tran a2 find vod at=$&t2
    meas tran a1 find vod at=$&t1
    meas tran a05 find vod at=$&t05
    meas tran a02 find vod at=$&t02
    meas tran ae find vod at=$&tearly
    meas tran peak max vod from=$&tstart to=$&tend
    meas tran valley min vod from=$&tstart to=$&tend
    meas tran cm find vocm at=$&t02
    meas tran cmx max vocm from=$&tstart to=$&tend
    let drift = 1000*abs(ae - a1)
    if drift > step_drift_mv
      let step_drift_mv = drift
    end
    if cm > vocm_end_max
      let vocm_end_max = cm
    end
    if cm < vocm_end_min
      let vocm_end_min = cm
    end
    let va2 = 1000*a2
    let va1 = 1000*a1
    let va05 = 1000*a05
    let va02 = 1000*a02
    let vae = 1000*ae
    echo "level $&lev mV, channel $&ch: vod $&va2, $&va1, $&va05, $&va02 mV at 2, 1, 0.5, 0.2 ns before the phase end, $&vae mV at the early phase's fall; vocm $&cm V"
  end
  let n = n + 1
end

* Held 1 V steps: channel 2 in ph1, then channel 1 in ph2
let step_err_mv = 0
let ch = 2
while ch > 0
  let tnorm = (k0+7)*tp + pw + (2 - ch)*(h + thold)
  let theld = tnorm + thold
  meas tran vnorm find vod at=$&tnorm
  meas tran vheld find vod at=$&theld
  let err = 1000*abs(vnorm - vheld)
  if err > step_err_mv
    let step_err_mv = err
  end
  let vn = 1000*vnorm
  let vh = 1000*vheld
  echo "held step, channel $&ch: vod $&vn mV at the normal phase end, $&vh mV held"
  let ch = ch - 1
end

* Output movement from 1 ns before the phase end to the comparator sample
print step_err_mv
print step_drift_mv
print vocm_end_max
print vocm_end_min
shell PYTHONPATH=$ROOT/python python3 -m wgain.cputime
.endc
.end
