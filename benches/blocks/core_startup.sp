core_startup: output common mode and vcmi from zero supply, core with its bias and both samplers
* The supply ramps from zero in 200 ns with the references, code 16 and a zero input.
* Each level is read 100 ps before every phase edge, where the residue is taken.

.param tp=20n tnov=0.5n tedge=100p tramp=200n

* Supply ramp and references
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
ib vdd ibias 20u
vcm vcms 0 pwl(0 0 {tramp} 0.9)
rcm vcms vcm 100
vcalp calps 0 pwl(0 0 {tramp} 1.0)
rcalp calps cal_p 200
vcaln calns 0 pwl(0 0 {tramp} 0.8)
rcaln calns cal_n 200
vinp inps 0 pwl(0 0 {tramp} 0.9)
rinp inps inp 200
vinn inns 0 pwl(0 0 {tramp} 0.9)
rinn inns inn 200

* Phases: ph1 rises at k tp, ph2 at k tp + tp/2
vph1 ph1s 0 pulse(0 {vdd} 0 {tedge} {tedge} {tp/2-tnov-tedge} {tp})
rph1 ph1s ph1 50
vph2 ph2s 0 pulse(0 {vdd} {tp/2} {tedge} {tedge} {tp/2-tnov-tedge} {tp})
rph2 ph2s ph2 50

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

.control
set num_threads=1
save outp outn vcmi vctl
tran 0.1n 2u

* Read both levels before every phase edge
echo "core_startup: reading vocm and vcmi at 180 phase ends"
let vocm = (v(outp) + v(outn))/2
let count = 180
let ends = vector(count)*10n + 209.9n
let vocm_read = vector(count)
let vcmi_read = vector(count)
let k = 0
while k < count
  let t_read = ends[k]
  meas tran level_cm find vocm at=$&t_read
  meas tran level_cmi find v(vcmi) at=$&t_read
  let vocm_read[k] = level_cm
  let vcmi_read[k] = level_cmi
  let k = k + 1
end

* Settled levels from the last 200 ns; ready once every later read is within 5 mV
let vocm_final = mean(vocm_read[160,179])
let vcmi_final = mean(vcmi_read[160,179])
print vocm_final vcmi_final
let index = vector(count)
let vocm_late = (abs(vocm_read - vocm_final) gt 0.005)*index
let vcmi_late = (abs(vcmi_read - vcmi_final) gt 0.005)*index
let vocm_last = vecmax(vocm_late)
let vcmi_last = vecmax(vcmi_late)
let vocm_ready_ns = (ends[vocm_last] - 200n)/1n + 10
let vcmi_ready_ns = (ends[vcmi_last] - 200n)/1n + 10
print vocm_ready_ns vcmi_ready_ns
let vocm_peak = vecmax(vocm_read)
print vocm_peak

set wr_singlescale
wrdata startup_wave.txt v(outp) v(outn) v(vcmi) v(vctl)

* CPU time of this run, for the budget
shell PYTHONPATH=$ROOT/python python3 -m wgain.cputime
.endc
.end
