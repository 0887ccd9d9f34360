untrim: gain at the reset code 16, reduced deck without comparator and logic
* Supply is up from the start and the CM control node starts near its settled
* level (0.66 V), so ten periods settle the output common mode before the record.

.param tp=20n th=10n tnov=0.5n tedge=100p tin=200n tch=200p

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

* Input: zero for ten periods while the CM loop settles, then one phase each of
* 0, +200, 0, -200, 0, 0, +200, 0, -200 mV, so that channel 2 and then channel 1
* take +-200 mV right after a zero sample on the shared amplifier input
vinp inps 0 pwl(0 0.9 {tin+1*th+tch} 0.9 {tin+1*th+tch+2*tedge} 1.0
+ {tin+2*th+tch} 1.0 {tin+2*th+tch+2*tedge} 0.9 {tin+3*th+tch} 0.9 {tin+3*th+tch+2*tedge} 0.8
+ {tin+4*th+tch} 0.8 {tin+4*th+tch+2*tedge} 0.9 {tin+6*th+tch} 0.9 {tin+6*th+tch+2*tedge} 1.0
+ {tin+7*th+tch} 1.0 {tin+7*th+tch+2*tedge} 0.9 {tin+8*th+tch} 0.9 {tin+8*th+tch+2*tedge} 0.8
+ {tin+9*th+tch} 0.8 {tin+9*th+tch+2*tedge} 0.9)
rinp inps inp 200
vinn inns 0 pwl(0 0.9 {tin+1*th+tch} 0.9 {tin+1*th+tch+2*tedge} 0.8
+ {tin+2*th+tch} 0.8 {tin+2*th+tch+2*tedge} 0.9 {tin+3*th+tch} 0.9 {tin+3*th+tch+2*tedge} 1.0
+ {tin+4*th+tch} 1.0 {tin+4*th+tch+2*tedge} 0.9 {tin+6*th+tch} 0.9 {tin+6*th+tch+2*tedge} 0.8
+ {tin+7*th+tch} 0.8 {tin+7*th+tch+2*tedge} 0.9 {tin+8*th+tch} 0.9 {tin+8*th+tch+2*tedge} 1.0
+ {tin+9*th+tch} 1.0 {tin+9*th+tch+2*tedge} 0.9)
rinn inns inn 200

* Code 16 and idle calibration controls from kit buffers at the rails
* Not from a tie cell: its 45 nm poly strap draws a mismatch of about 80% in the
* kit's models, and a sample with a negative strap rings the whole control net.
xbufhi vdd vss vss vdd vdd hi sky130_fd_sc_hd__buf_2
xbuflo vss vss vss vdd vdd lo sky130_fd_sc_hd__buf_2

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
save outp outn
tran 0.1n 300n

* Waveform for the measurement
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata wave.txt vod vocm

* Channel 1 tracks in even phases and amplifies in the next one; sample 100 ps before it ends
echo "" > schedule.txt
compose levels values 0 0.2 0 (-0.2) 0 0 0.2 0 (-0.2)
let n = 0
while n < 9
  let tout = 200e-9 + n*10e-9 + 19.3e-9
  let channel = 1 + n - 2*floor(n/2)
  let vin = levels[n]
  echo "sample $&tout $&channel $&vin" >> schedule.txt
  if abs(vin) > 0.1
    let vprev = levels[n-1]
    echo "pair $&tout $&channel $&vin $&vprev" >> schedule.txt
  end
  let n = n + 1
end

* CPU time of this run, for the budget
shell PYTHONPATH=$ROOT/python python3 -m wgain.cputime
.endc
.end
