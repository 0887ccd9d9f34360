core_step: amplify-phase settling and output common mode for +-200 and +-250 mV steps
* Supply is up from the start with the CM control node near its settled level,
* and the input stays at zero for twenty periods. Then one phase each of
* 0, +200, 0, -200, 0, +250, 0, -250, +250, -250, 0, 0 mV, so each level is
* amplified after a zero sample, and the last full-scale pair after one of the
* other sign.

.param tp=20n th=10n tnov=0.5n tedge=100p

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

* Phases: ph1 rises at k tp, ph2 at k tp + tp/2
vph1 ph1s 0 pulse(0 {vdd} 0 {tedge} {tedge} {tp/2-tnov-tedge} {tp})
rph1 ph1s ph1 50
vph2 ph2s 0 pulse(0 {vdd} {tp/2} {tedge} {tedge} {tp/2-tnov-tedge} {tp})
rph2 ph2s ph2 50

* Input levels, one phase each from 400 ns
vinp inps 0 pwl(0n 0.9 410.2n 0.9 410.4n 1 420.2n 1 420.4n 0.9 430.2n 0.9
+ 430.4n 0.8 440.2n 0.8 440.4n 0.9 450.2n 0.9 450.4n 1.025 460.2n 1.025
+ 460.4n 0.9 470.2n 0.9 470.4n 0.775 480.2n 0.775 480.4n 1.025 490.2n 1.025
+ 490.4n 0.775 500.2n 0.775 500.4n 0.9)
rinp inps inp 200
vinn inns 0 pwl(0n 0.9 410.2n 0.9 410.4n 0.8 420.2n 0.8 420.4n 0.9 430.2n 0.9
+ 430.4n 1 440.2n 1 440.4n 0.9 450.2n 0.9 450.4n 0.775 460.2n 0.775
+ 460.4n 0.9 470.2n 0.9 470.4n 1.025 480.2n 1.025 480.4n 0.775 490.2n 0.775
+ 490.4n 1.025 500.2n 1.025 500.4n 0.9)
rinn inns inn 200

* Code 16 and idle calibration controls from kit tie cells
xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1

* Blocks
xbias vdd vss ibias vbp vbpc vbn iref vbcm vcmi wg_bias
xclk vdd vss ph1 ph2 lo p1 p1e p2 p2e clkc wg_clkgen
xs1 vdd vss inp inn cal_p cal_n vcm vcmi ainp ainn p1 p1e p2 lo lo wg_sampler
xs2 vdd vss inp inn cal_p cal_n vcm vcmi ainp ainn p2 p2e p1 lo lo wg_sampler
xcore vdd vss ainp ainn outp outn vcm vbcm vbp vbpc vbn iref p1 p2 hi lo lo lo lo
+ dp dp dn dn vctl vctl wg_core
cl1 outp vss 500f
cl2 outn vss 500f
.ic v(vctl)=0.66

.control
set num_threads=1
save vdd outp outn dp dn vctl p1e p2e ainp ainn vcmi
tran 20p 520n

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
    let tend = 400e-9 + (n+1)*10e-9 + 9.5e-9
    let tstart = tend - 9e-9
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

* Output movement from 1 ns before the phase end to the comparator sample
print step_drift_mv
print vocm_end_max
print vocm_end_min
rusage totalcputime
.endc
.end
