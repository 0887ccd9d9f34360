thd: calibration, then 64 interleaved samples of a 250 mV peak sine at bin 29
.include $ROOT/spice/wendel_gain.spice
.include $ROOT/spice/wg_logic.spice
.include $ROOT/benches/wendel_gain_bench.inc

.param tp=20n tnov=0.5n th={tp/2}
* Sequence start, a ph1 edge after calibration, and input change after each phase edge
.param tseq=1.14u tchange=200p
* Bin 29 of a 64-point record at 100 MS/s interleaved, 45.3125 MHz
.param fin={29/64*2/tp} amp=0.25

* Phases: ph1 rises at k tp, ph2 at k tp + tp/2, 0.5 ns apart at mid-swing
vph1 ph1s 0 pulse(0 {vdd} 0 {tedge} {tedge} {tp/2-tnov-tedge} {tp})
rph1 ph1s ph1 50
vph2 ph2s 0 pulse(0 {vdd} {tp/2} {tedge} {tedge} {tp/2-tnov-tedge} {tp})
rph2 ph2s ph2 50

* Input by track phase n from tseq, channel 1 on even n
* n 0 and 2: channel 1 at +200 and -200 mV after zero samples (gain pair)
* n 4 to 71: the sine, whose record is n 8 to 71
* n 74 and 76: the gain pair again, for the drift over the record
.func pairs(n) = abs(n) < 0.5 ? 0.2 : abs(n-2) < 0.5 ? -0.2 : 0
.func phase(t) = floor((t - tseq - tchange)/th)
.func blend(t) = min(1, (t - tseq - tchange - phase(t)*th)/(2*tedge))
.func steps(t) = pairs(phase(t)-1) + (pairs(phase(t)) - pairs(phase(t)-1))*blend(t)
+ + pairs(phase(t)-75) + (pairs(phase(t)-74) - pairs(phase(t)-75))*blend(t)
.param tsine={tseq+4*th+tchange} tstop={tseq+72*th+tchange}
.func sine(t) = (t > tsine)*(t < tstop)*amp*sin(2*pi*fin*(t - tsine))
binp inps 0 v = 0.9 + (steps(time) + sine(time))/2
rinp inps inp 200
binn inns 0 v = 0.9 - (steps(time) + sine(time))/2
rinn inns inn 200

.tran 0.1n {tseq+78*th+20n}

.control
set num_threads=1
save outp outn done inps inns
run

* Waveform for the measurement
let vod = v(outp) - v(outn)
let vid = v(inps) - v(inns)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vod

* Record: 64 samples 100 ps before each amplify phase ends, inputs at the end of the track phase
let tseq = 1.14u
let th = 10n
echo "bin 29" > schedule.txt
echo "points 64" >> schedule.txt
let n = 8
while n < 72
  let tin = tseq + n*th + 9.3n
  let tout = tin + th
  let channel = 1 + n - 2*floor(n/2)
  meas tran vin find vid at=$&tin
  echo "sample $&tout $&channel $&vin" >> schedule.txt
  let n = n + 1
end

* Gain pairs on channel 1, with the input of the sample before each
let pair_phases = vector(4)
let pair_phases[1] = 2
let pair_phases[2] = 74
let pair_phases[3] = 76
let k = 0
while k < 4
  let n = pair_phases[k]
  let tin = tseq + n*th + 9.3n
  let tout = tin + th
  let tprev = tin - th
  meas tran vin find vid at=$&tin
  meas tran vprev find vid at=$&tprev
  echo "pair $&tout 1 $&vin $&vprev" >> schedule.txt
  let k = k + 1
end

meas tran done_at when v(done)=0.9 rise=1
let done_ns = done_at*1e9
print done_ns

* CPU time of this run, for the budget
shell PYTHONPATH=$ROOT/python python3 -m wgain.cputime
.endc
.end
