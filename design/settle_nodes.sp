settle: 1 V differential output steps on held amplify phases, and the one-sample memory
.include $ROOT/spice/wendel_gain.spice
.include $ROOT/spice/wg_logic.spice
.include $ROOT/benches/wendel_gain_bench.inc

.param fphase=50e6 tp={1/fphase} tnov=0.5n pw={tp/2-tnov-tedge}
* First period of the sequence, after calibration
.param talt=1.14u kalt={floor(talt/tp+0.5)}
* A held phase is longer by whole periods, at least nine normal phase widths
.param thold={ceil(9*pw/tp)*tp}
* Held amplify phases: ph2 of hone (channel 1 after an opposite sample), ph1 of
* htwo (channel 2 after an opposite sample), ph2 of hthree (channel 1 after a
* sample of its own sign)
.param hone={kalt+5} htwo={kalt+6} hthree={kalt+7}

* ph1: normal up to hone, held at htwo, then shifted by two and three holds
* A held pulse gets a period longer than itself, since a pulse never outlasts its period.
vph1a ph1s ph1b pulse(0 {vdd} 0 {tedge} {tedge} {pw} {tp} {hone+1})
vph1b ph1b ph1c pulse(0 {vdd} {htwo*tp+thold} {tedge} {tedge} {pw+thold} {2*thold+tp} 1)
vph1c ph1c ph1d pulse(0 {vdd} {hthree*tp+2*thold} {tedge} {tedge} {pw} {2*thold+tp} 1)
vph1d ph1d 0 pulse(0 {vdd} {(hthree+1)*tp+3*thold} {tedge} {tedge} {pw} {tp} 4)
rph1 ph1s ph1 50

* ph2: normal up to hone, held at hone and hthree
vph2a ph2s ph2b pulse(0 {vdd} {tp/2} {tedge} {tedge} {pw} {tp} {hone})
vph2b ph2b ph2c pulse(0 {vdd} {hone*tp+tp/2} {tedge} {tedge} {pw+thold} {2*thold+tp} 1)
vph2c ph2c ph2d pulse(0 {vdd} {htwo*tp+tp/2+2*thold} {tedge} {tedge} {pw} {2*thold+tp} 1)
vph2d ph2d ph2e pulse(0 {vdd} {hthree*tp+tp/2+2*thold} {tedge} {tedge} {pw+thold} {2*thold+tp} 1)
vph2e ph2e 0 pulse(0 {vdd} {(hthree+1)*tp+tp/2+3*thold} {tedge} {tedge} {pw} {tp} 4)
rph2 ph2s ph2 50

* Input levels by period, channel 1 (ph1 tracks) and channel 2 (ph2 tracks)
* kalt, kalt+1: channel 1 at +200 and -200 mV after zero samples (gain pair)
* kalt+2 to kalt+4: -250 mV on both channels
* kalt+5: channel 1 at +250 mV after -250 mV, the first 1 V step
* kalt+6, kalt+7: +250 mV on both channels, so channel 2 steps and channel 1 repeats
* kalt+9, kalt+10: the gain pair again, for the drift over the record
* Each period starts 1.5 ns after its ph1 edge, which moves with the holds.
.param t0={kalt*tp+1.5n} t1={t0+tp} t2={t1+tp} t5={t2+3*tp} t6={t5+tp+thold}
.param t8={t6+2*tp+2*thold} t9={t8+tp} t10={t9+tp} t11={t10+tp}
.func one(t) = t < t0 ? 0 : t < t1 ? 0.2 : t < t2 ? -0.2 : t < t5 ? -0.25 : t < t8 ? 0.25
+ : t < t9 ? 0 : t < t10 ? 0.2 : t < t11 ? -0.2 : 0
.func two(t) = t < t2 ? 0 : t < t6 ? -0.25 : t < t8 ? 0.25 : 0

* Channel select from a copy of ph1 delayed 1.5 ns, so each change falls inside a track phase
tdl ph1s 0 ph1late 0 z0=50 td=1.5n
rdl ph1late 0 50
.func vin(t) = (one(t) + two(t))/2 + (one(t) - two(t))/2*(2*v(ph1late)/vdd - 1)
binp inps 0 v = 0.9 + vin(time)/2
rinp inps inp 200
binn inns 0 v = 0.9 - vin(time)/2
rinn inns inn 200

.tran 0.1n 1.27u

.control
set num_threads=1
save outp outn done ph1s ph2s inps inns inp inn xdut.xs1.bottom_p xdut.xs1.bottom_n xdut.xs1.xsigp.gate xdut.xs1.xsigp.bottom xdut.xs1.xsigp.top xdut.xs1.sig_on xdut.xs1.sig_b xdut.xs1.amp_on xdut.xs1.amp_off xdut.xs1.top_p xdut.xs1.top_n xdut.ainp xdut.ainn xdut.p1 xdut.p2 xdut.xs1.reset_off vdd vdd#branch code4 code3 code2 code1 code0 xdut.pol xdut.dec
run

* Period from the phase source, since .param values do not reach this block
meas tran tp_meas trig v(ph1s) val=0.9 rise=1 targ v(ph1s) val=0.9 rise=2
let tp = floor(tp_meas*1e12+0.5)*1e-12
let pw = tp/2 - 0.6n
let thold = ceil(9*pw/tp)*tp
let kalt = floor(1.14u/tp+0.5)
let hone = kalt + 5
let htwo = kalt + 6
let hthree = kalt + 7

* Waveform for the measurement
let vod = v(outp) - v(outn)
let vid = v(inps) - v(inns)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vod
wrdata nodes.txt v(outp) v(outn) v(ph1s) v(ph2s) v(inp) v(inn) v(xdut.xs1.bottom_p) v(xdut.xs1.bottom_n) v(xdut.xs1.xsigp.gate) v(xdut.xs1.xsigp.bottom) v(xdut.xs1.xsigp.top) v(xdut.xs1.sig_on) v(xdut.xs1.sig_b) v(xdut.xs1.amp_on) v(xdut.xs1.amp_off) v(xdut.xs1.top_p) v(xdut.xs1.top_n) v(xdut.ainp) v(xdut.ainn) v(xdut.p1) v(xdut.p2) v(xdut.xs1.reset_off) 

* Instants 100 ps before each amplify phase ends, normal and held
let tnorm1 = hone*tp + tp/2 + pw
let theld1 = tnorm1 + thold
let tnorm2 = htwo*tp + thold + pw
let theld2 = tnorm2 + thold
let tsame1 = hthree*tp + tp/2 + 2*thold + pw + thold
echo "settle 1 $&tnorm1 $&theld1" > schedule.txt
echo "settle 2 $&tnorm2 $&theld2" >> schedule.txt
echo "memory 1 $&theld1 $&tsame1" >> schedule.txt

* Each step from the level before its phase to the end of the phase held
let tprev1 = tnorm1 - tp/2
let tstart1 = hone*tp + tp/2
let tstart2 = htwo*tp + thold
echo "step 1 $&tprev1 $&tstart1 $&theld1" >> schedule.txt
echo "step 2 $&theld1 $&tstart2 $&theld2" >> schedule.txt

* Gain pairs on channel 1, with the input of the sample before each
let k = 0
while k < 4
  let period = kalt + k + 7*floor(k/2)
  let shift = 3*thold*floor(k/2)
  let tout = period*tp + tp/2 + shift + pw
  let tin = period*tp + shift + pw
  let tprev = tin - tp/2
  meas tran vin find vid at=$&tin
  meas tran vprev find vid at=$&tprev
  echo "pair $&tout 1 $&vin $&vprev" >> schedule.txt
  let k = k + 1
end

meas tran done_at when v(done)=0.9 rise=1
let done_ns = done_at*1e9
print done_ns

* Result of each search, timed by the period so that 100 MHz phases read alike
* Search A's result is applied when pol rises. Search B's last trial sets bit 0,
* which the decision taken with done keeps only if it is 1.
meas tran pol_at when v(xdut.pol)=0.9 rise=1
let ta = pol_at + tp/4
let tb = done_at - 0.75*tp
let tdec = done_at - tp/20
meas tran a4 find v(code4) at=$&ta
meas tran a3 find v(code3) at=$&ta
meas tran a2 find v(code2) at=$&ta
meas tran a1 find v(code1) at=$&ta
meas tran a0 find v(code0) at=$&ta
meas tran t4 find v(code4) at=$&tb
meas tran t3 find v(code3) at=$&tb
meas tran t2 find v(code2) at=$&tb
meas tran t1 find v(code1) at=$&tb
meas tran t0 find v(code0) at=$&tb
meas tran last_dec find v(xdut.dec) at=$&tdec
let code_a = 16*(a4 gt 0.9) + 8*(a3 gt 0.9) + 4*(a2 gt 0.9) + 2*(a1 gt 0.9) + (a0 gt 0.9)
let code_b = 16*(t4 gt 0.9) + 8*(t3 gt 0.9) + 4*(t2 gt 0.9) + 2*(t1 gt 0.9) + (t0 gt 0.9) - (last_dec lt 0.9)
let tcode = tnorm1
meas tran b4 find v(code4) at=$&tcode
meas tran b3 find v(code3) at=$&tcode
meas tran b2 find v(code2) at=$&tcode
meas tran b1 find v(code1) at=$&tcode
meas tran b0 find v(code0) at=$&tcode
let cal_code = 16*(b4 gt 0.9) + 8*(b3 gt 0.9) + 4*(b2 gt 0.9) + 2*(b1 gt 0.9) + (b0 gt 0.9)
print code_a
print code_b
print cal_code

* Power over the periods before the first held phase, calibrated and amplifying
let tpower0 = kalt*tp
let tpower1 = hone*tp
meas tran isup avg vdd#branch from=$&tpower0 to=$&tpower1
meas tran vsup avg v(vdd) from=$&tpower0 to=$&tpower1
let power_mw = -isup*vsup*1e3
print power_mw

* CPU time of this run, for the budget
shell PYTHONPATH=$ROOT/python python3 -m wgain.cputime
.endc
.end
