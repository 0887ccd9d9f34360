main: power-up, calibration, gain pairs, a staircase with sign changes, gain pairs again, a held input
.include $ROOT/spice/wendel_gain.spice
.include $ROOT/spice/wg_logic.spice
.include $ROOT/benches/wendel_gain_bench.inc

.param tp=20n tnov=0.5n th={tp/2}
* Sequence start, a ph1 edge after calibration, and input change after each phase edge
.param tseq=1.14u tchange=200p
* Signal input held during calibration, up to two phases before the sequence
* (design review R4: calibration must not depend on it)
.param calin=0

* Phases: ph1 rises at k tp, ph2 at k tp + tp/2, 0.5 ns apart at mid-swing
vph1 ph1s 0 pulse(0 {vdd} 0 {tedge} {tedge} {tp/2-tnov-tedge} {tp})
rph1 ph1s ph1 50
vph2 ph2s 0 pulse(0 {vdd} {tp/2} {tedge} {tedge} {tp/2-tnov-tedge} {tp})
rph2 ph2s ph2 50

* Staircase levels, differential
.param l0=-0.25 l1=-0.2 l2=-0.125 l3=-0.0625 l4=0 l5=0.0625 l6=0.125 l7=0.2 l8=0.25
.func level(k) = k < 0.5 ? l0 : k < 1.5 ? l1 : k < 2.5 ? l2 : k < 3.5 ? l3 : k < 4.5 ? l4
+ : k < 5.5 ? l5 : k < 6.5 ? l6 : k < 7.5 ? l7 : l8

* Input of track phase n, channel 1 on even n and channel 2 on odd n
* Gain pairs (n 0 to 8): each channel takes +200 mV and -200 mV right after a zero sample.
* Staircase (n 9 to 35): each level after the opposite full-scale level, then after itself.
* Gain pairs again (n 36 to 44), for the drift over the record.
* Held input (n 45 to 60): +200 mV and then -200 mV, each on both channels for four
* samples a channel, so the shared amplifier input carries the same level throughout.
* ngspice cannot call a function inside a branch of a conditional, so the
* sections are selected by products of comparisons.
.func pairs(n) = abs(n-1) < 0.5 ? 0.2 : abs(n-6) < 0.5 ? 0.2 : abs(n-3) < 0.5 ? -0.2 : abs(n-8) < 0.5 ? -0.2 : 0
.func hold(j) = j < 7.5 ? 0.2 : -0.2
.func opposite(k) = 0.25 - 0.5*(level(k) >= 0)
.func stair(j) = (j - 3*floor(j/3) < 0.5)*opposite(floor(j/3)) + (j - 3*floor(j/3) > 0.5)*level(floor(j/3))
.func sequence(n) = (n > -0.5)*(n < 8.5)*pairs(n) + (n > 8.5)*(n < 35.5)*stair(n-9)
+ + (n > 35.5)*(n < 44.5)*pairs(n-36) + (n > 44.5)*(n < 60.5)*hold(n-45)

* Differential input with 200 ps edges, changed just after each phase edge
.func phase(t) = floor((t - tseq - tchange)/th)
.func blend(t) = min(1, (t - tseq - tchange - phase(t)*th)/(2*tedge))
.func vin(t) = sequence(phase(t)-1) + (sequence(phase(t)) - sequence(phase(t)-1))*blend(t)
.func held(t) = calin*(t < tseq - 2*th + tchange)
binp inps 0 v = 0.9 + (vin(time) + held(time))/2
rinp inps inp 200
binn inns 0 v = 0.9 - (vin(time) + held(time))/2
rinn inns inn 200

.tran 0.1n {tseq+61*th+20n}

.control
set num_threads=1
save outp outn code4 code3 code2 code1 code0 done vdd vdd#branch inps inns xdut.pol xdut.dec xdut.sel xdut.vcmi
run

* Waveform for the measurements
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let vid = v(inps) - v(inns)
let vcmi = v(xdut.vcmi)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vod vocm vcmi

* Sample instants 100 ps before each amplify phase ends, inputs at the end of the track phase
* The input is read from the source, so the levels are written once, above.
let tseq = 1.14u
let th = 10n
echo "" > schedule.txt
let n = 0
while n < 61
  let tin = tseq + n*th + 9.3n
  let tout = tin + th
  let tprev = tin - th
  let channel = 1 + n - 2*floor(n/2)
  meas tran vin find vid at=$&tin
  meas tran vprev find vid at=$&tprev
  echo "sample $&tout $&channel $&vin" >> schedule.txt
  if (n < 9 | (n > 35 & n < 45)) & abs(vin) > 0.1
    echo "pair $&tout $&channel $&vin $&vprev" >> schedule.txt
  end
  if n > 44 & n - 45 - 8*floor((n - 45)/8) > 5
    echo "held $&tout $&channel $&vin $&vprev" >> schedule.txt
  end
  let n = n + 1
end

* Start-up: end-of-phase samples from the end of the ramp
let last = tseq + 61*th + 9.3n
echo "ramp_end 200e-9" > startup.txt
echo "first 209.3e-9" >> startup.txt
echo "half_period 10e-9" >> startup.txt
echo "last $&last" >> startup.txt

* First trial of search A and its settled reference
* The select rises on a ph2 edge, and channel 1 amplifies code 16 on the cal input
* in the ph2 one period later. The reference is the last +200 mV pair sample of
* channel 1, which also follows a zero sample on the shared amplifier input.
meas tran sel_at when v(xdut.sel)=0.9 rise=1
let tp = 2*th
let ttrial = (floor((sel_at - th)/tp) + 1)*tp + th + 9.3n
let tsettled = tseq + 43*th + 9.3n
echo "trial $&ttrial" > trial.txt
echo "settled $&tsettled" >> trial.txt

* Power over the sequence, calibrated and amplifying
let tend = tseq + 45*th
meas tran isup avg vdd#branch from=$&tseq to=$&tend
meas tran vsup avg v(vdd) from=$&tseq to=$&tend
let power_mw = -isup*vsup*1e3
print power_mw

* Calibration result, which must come before the sequence
meas tran done_at when v(done)=0.9 rise=1
meas tran b4 find v(code4) at=$&tend
meas tran b3 find v(code3) at=$&tend
meas tran b2 find v(code2) at=$&tend
meas tran b1 find v(code1) at=$&tend
meas tran b0 find v(code0) at=$&tend
let cal_code = 16*(b4 gt 0.9) + 8*(b3 gt 0.9) + 4*(b2 gt 0.9) + 2*(b1 gt 0.9) + (b0 gt 0.9)
print cal_code
let done_ns = done_at*1e9
print done_ns
let done_margin_ns = (tseq - done_at)*1e9
print done_margin_ns

* Result of each search, to show both stay inside codes 1 to 30
* Search A's result is applied when pol rises. Search B's last trial sets bit 0,
* which the decision taken with done keeps only if it is 1.
meas tran pol_at when v(xdut.pol)=0.9 rise=1
let ta = pol_at + 5n
let tb = done_at - 15n
let tdec = done_at - 1n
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
print code_a
print code_b

* CPU time of this run, for the budget
shell PYTHONPATH=$ROOT/python python3 -m wgain.cputime
.endc
.end
