model calibration: whole circuit, power-up and calibration as in main, then the gain pairs
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/wendel_gain.spice
.include @LOGIC@
.include @ROOT@/benches/wendel_gain_bench.inc
* This is main up to the first gain pairs (n 0 to 8), with the staircase cut.

.param tp=20n tnov=0.5n th={tp/2}
.param tseq=1.14u tchange=200p

* Phases: ph1 rises at k tp, ph2 at k tp + tp/2, 0.5 ns apart at mid-swing
vph1 ph1s 0 pulse(0 {vdd} 0 {tedge} {tedge} {tp/2-tnov-tedge} {tp})
rph1 ph1s ph1 50
vph2 ph2s 0 pulse(0 {vdd} {tp/2} {tedge} {tedge} {tp/2-tnov-tedge} {tp})
rph2 ph2s ph2 50

* Gain pairs: each channel takes +200 mV and -200 mV right after a zero sample
.func sequence(n) = abs(n-1) < 0.5 ? 0.2 : abs(n-6) < 0.5 ? 0.2 : abs(n-3) < 0.5 ? -0.2 : abs(n-8) < 0.5 ? -0.2 : 0

* Differential input with 200 ps edges, changed just after each phase edge
.func phase(t) = floor((t - tseq - tchange)/th)
.func blend(t) = min(1, (t - tseq - tchange - phase(t)*th)/(2*tedge))
.func vin(t) = sequence(phase(t)-1) + (sequence(phase(t)) - sequence(phase(t)-1))*blend(t)
binp inps 0 v = 0.9 + vin(time)/2
rinp inps inp 200
binn inns 0 v = 0.9 - vin(time)/2
rinn inns inn 200

.tran 0.1n {tseq+9*th+20n}

.control
set num_threads=1
save outp outn code4 code3 code2 code1 code0 done inps inns xdut.pol xdut.dec
echo "model calibration: transient, power-up, calibration and 9 phases"
run

* Waveform for the measurements
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let vid = v(inps) - v(inns)
let code = 16*(v(code4) gt 0.9) + 8*(v(code3) gt 0.9) + 4*(v(code2) gt 0.9) + 2*(v(code1) gt 0.9) + (v(code0) gt 0.9)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vod vocm code v(done) v(xdut.pol) v(xdut.dec)

* Sample instants 100 ps before each amplify phase ends, inputs at the end of the track phase
let tseq = 1.14u
let th = 10n
echo "" > schedule.txt
let n = 0
while n < 9
  let tin = tseq + n*th + 9.3n
  let tout = tin + th
  let tprev = tin - th
  let channel = 1 + n - 2*floor(n/2)
  meas tran vin find vid at=$&tin
  meas tran vprev find vid at=$&tprev
  echo "sample $&tout $&channel $&vin" >> schedule.txt
  if abs(vin) > 0.1
    echo "pair $&tout $&channel $&vin $&vprev" >> schedule.txt
  end
  let n = n + 1
end


* CPU time of this run, for the budget
shell PYTHONPATH=@ROOT@/python python3 -m wgain.cputime
.endc
.end
