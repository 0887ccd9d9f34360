sampler_channel: both channels on the real amplifier input
* The channels are wired as in the top: channel 2 takes vcm on its calibration
* pins, so it samples zero while sel is high. The amplifier is wg_core at code 16
* with its loop-break pairs joined, so Min's gate is the real load on ainp/ainn.
* The CM control node starts near its settled level, as in the untrim deck.

.param tp=20n tnov=0.5n tedge=100p
.param amp=0.1 sine=0.125 fin=45.3125meg tsine=500n
.param tsel=170.2n tpol=250.2n tunsel=330.2n tmem=340n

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

* Input sample stream from tmem, one level per half period, changing as each
* channel starts to track: + + + + - + - + - - - - + - + -, then the sine
.param a0={tmem} a1={tmem+tp/2} a2={tmem+tp} a3={tmem+3*tp/2} a4={tmem+2*tp}
.param a5={tmem+5*tp/2} a6={tmem+3*tp} a7={tmem+7*tp/2} a8={tmem+4*tp}
.param a9={tmem+9*tp/2} a10={tmem+5*tp} a11={tmem+11*tp/2} a12={tmem+6*tp}
.param a13={tmem+13*tp/2} a14={tmem+7*tp} a15={tmem+15*tp/2} a16={tmem+8*tp}
vstep step 0 pwl(0 0 {a0} 0 {a0+tedge} 1 {a4} 1 {a4+tedge} -1 {a5} -1 {a5+tedge} 1
+ {a6} 1 {a6+tedge} -1 {a7} -1 {a7+tedge} 1 {a8} 1 {a8+tedge} -1 {a12} -1 {a12+tedge} 1
+ {a13} 1 {a13+tedge} -1 {a14} -1 {a14+tedge} 1 {a15} 1 {a15+tedge} -1 {a16} -1 {a16+tedge} 0)
vsine sine 0 sin(0 1 {fin} {tsine} 0 0)
einp inps 0 vol='0.9 + {amp}*v(step) + {sine}*v(sine)'
rinp inps inp 200
einn inns 0 vol='0.9 - {amp}*v(step) - {sine}*v(sine)'
rinn inns inn 200

* Calibration controls through kit buffers, changing just after ph2 rises
vsel sels 0 pwl(0 0 {tsel} 0 {tsel+tedge} {vdd} {tunsel} {vdd} {tunsel+tedge} 0)
xbufsel sels vss vss vdd vdd sel sky130_fd_sc_hd__buf_2
vpol pols 0 pwl(0 0 {tpol} 0 {tpol+tedge} {vdd} {tunsel} {vdd} {tunsel+tedge} 0)
xbufpol pols vss vss vdd vdd pol sky130_fd_sc_hd__buf_2

* Code 16 from kit tie cells
xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1

* Blocks
xbias vdd vss ibias vbp vbpc vbn iref vbcm vcmi wg_bias
xclk vdd vss ph1 ph2 lo p1 p1e p2 p2e clkc wg_clkgen
xs1 vdd vss inp inn cal_p cal_n vcm vcmi ainp ainn p1 p1e p2 sel pol wg_sampler
xs2 vdd vss inp inn vcm vcm vcm vcmi ainp ainn p2 p2e p1 sel pol wg_sampler
xcore vdd vss ainp ainn outp outn vcm vbcm vbp vbpc vbn iref p1 p2 hi lo lo lo lo
+ dp dp dn dn vctl vctl wg_core
cl1 outp vss 500f
cl2 outn vss 500f

* Wire load of the shared amplifier inputs in the top
cw_ap ainp vss 3f
cw_an ainn vss 3f

* DC fixtures for the operating point and the ac probe, 1 GOhm so they act below 1 kHz
* Both phases are low at t = 0, so ainp, ainn and vctl float there. vhold
* starts the transient near the settled level, and the ac probe moves it to
* the level vctl ran at, which differs by corner.
rfixp ainp vcmi 1g
rfixn ainn vcmi 1g
vhold hold 0 0.64
rhold hold vctl 1g
iprobep 0 ainp dc 0 ac 1
iproben 0 ainn dc 0 ac -1
.ic v(vctl)=0.64

.control
set num_threads=1

* Run the calibration, memory and sine segments
echo "sampler_channel: transient, 1.19 us"
save ainp ainn outp outn vcmi vctl inp xs1.xsigp.gate xs1.xsigp.top xs1.bottom_p
tran 0.1n 1190n

let vin = v(ainp) - v(ainn)
let vod = v(outp) - v(outn)

* Check the waveform at one sample's end: ch1 at +200 mV calibration, read 0.7 ns
* before and 0.1 ns before the amplify phase ends
meas tran ain_early find vin at=238.6n
meas tran ain_late find vin at=239.2n
let ain_creep_mv = (ain_late - ain_early)/1m
print ain_creep_mv

* Calibration segment: channel 1 at +-200 mV after channel 2's zero sample
meas tran cal0_ain find vin at=239.3n
meas tran cal0_vod find vod at=239.3n
meas tran cal1_ain find vin at=319.3n
meas tran cal1_vod find vod at=319.3n
meas tran zero_ain find vin at=309.3n
meas tran zero_vod find vod at=309.3n
let cal_atten = (cal1_ain - cal0_ain)/0.4
let cal_gain = (cal1_vod - cal0_vod)/0.4
let ch2_zero_mv = zero_vod/1m
print cal_atten cal_gain ch2_zero_mv

* Memory segment: sample m is read at tmem + m tp/2 + 19.3 ns
let m = 0
let mem = vector(16)
let memvod = vector(16)
while m < 16
  let t_read = 340n + m*10n + 19.3n
  meas tran value find vin at=$&t_read
  meas tran value_vod find vod at=$&t_read
  let mem[m] = value
  let memvod[m] = value_vod
  let m = m + 1
end
echo "ainp-ainn of the memory samples 0 to 15 (V): $&mem"

* One-sample memory of each channel, from both signs
let k1_pos = (mem[14] - mem[2])/(mem[13] - mem[1])
let k1_neg = (mem[6] - mem[10])/(mem[5] - mem[9])
let k2_pos = (mem[7] - mem[3])/(mem[6] - mem[2])
let k2_neg = (mem[15] - mem[11])/(mem[14] - mem[10])
let memory_ch1_pct = 50*(k1_pos + k1_neg)
let memory_ch2_pct = 50*(k2_pos + k2_neg)
print memory_ch1_pct memory_ch2_pct

* Attenuation with a same-sign predecessor, Cs/(Cs+Ctop)
let steady_atten = (mem[10] - mem[2])/0.4
let steady_gain = (memvod[10] - memvod[2])/0.4
print steady_atten steady_gain

* Sine record: 64 interleaved samples from the fourth sine sample
let record = vector(64)
let recvod = vector(64)
let n = 0
while n < 64
  let t_read = 540n + n*10n + 19.3n
  meas tran value find vin at=$&t_read
  meas tran value_vod find vod at=$&t_read
  let record[n] = value
  let recvod[n] = value_vod
  let n = n + 1
end

* Fundamental and folded harmonics 2 to 9 at the amplifier input
let index = vector(64)
compose harmonic_bins values 6 23 12 17 18 11 24 5
let re = mean(record*cos(2*pi*29*index/64))
let im = mean(record*sin(2*pi*29*index/64))
let fundamental = 2*sqrt(re^2 + im^2)
let re = mean(recvod*cos(2*pi*29*index/64))
let im = mean(recvod*sin(2*pi*29*index/64))
let fundamental_vod = 2*sqrt(re^2 + im^2)
let harmonic_power = 0
let h = 0
while h < 8
  let bin = harmonic_bins[h]
  let re = mean(record*cos(2*pi*bin*index/64))
  let im = mean(record*sin(2*pi*bin*index/64))
  let harmonic_power = harmonic_power + 4*(re^2 + im^2)
  let h = h + 1
end
let thd_ain_db = 10*log10(harmonic_power/fundamental^2)
let harmonic_power = 0
let h = 0
while h < 8
  let bin = harmonic_bins[h]
  let re = mean(recvod*cos(2*pi*bin*index/64))
  let im = mean(recvod*sin(2*pi*bin*index/64))
  let harmonic_power = harmonic_power + 4*(re^2 + im^2)
  let h = h + 1
end
let thd_vod_db = 10*log10(harmonic_power/fundamental_vod^2)
let re = mean(record*cos(2*pi*3*index/64))
let im = mean(record*sin(2*pi*3*index/64))
let image_ain_db = 20*log10(2*sqrt(re^2 + im^2)/fundamental)

* Gain at bin 29 against the calibration-level gain
let sine_atten = fundamental/0.25
let sine_gain = fundamental_vod/0.25
let bin29_ratio_ain = sine_atten/cal_atten
let bin29_ratio_vod = sine_gain/cal_gain
print sine_atten sine_gain bin29_ratio_ain bin29_ratio_vod thd_ain_db thd_vod_db image_ain_db

* vcmi at the operating point and while running
meas tran vcmi_start find v(vcmi) at=0
meas tran vcmi_run avg v(vcmi) from=540n to=1190n
let vcmi_shift_mv = (vcmi_run - vcmi_start)/1m
let ain_cm = (v(ainp) + v(ainn))/2 - v(vcmi)
meas tran ain_cm_run avg ain_cm from=540n to=1190n
let ain_cm_offset_mv = ain_cm_run/1m
print vcmi_start vcmi_shift_mv ain_cm_offset_mv

* Boosted gate of channel 1's p-side signal switch over the sine record
let boot_vgs = v(xs1.xsigp.gate) - v(inp)
meas tran boot_vgs_sample find boot_vgs at=549.3n
meas tran boot_vgs_max max boot_vgs from=540n to=1190n
meas tran boot_gate_max max v(xs1.xsigp.gate) from=540n to=1190n
meas tran boot_top_max max v(xs1.xsigp.top) from=540n to=1190n
let boot_vgd = v(xs1.xsigp.gate) - v(xs1.bottom_p)
meas tran boot_vgd_max max boot_vgd from=540n to=1190n
print boot_vgs_sample boot_vgs_max boot_vgd_max boot_gate_max boot_top_max

* Hold vctl at its level over the last four periods
meas tran vctl_run avg v(vctl) from=1110n to=1190n
print vctl_run
alter vhold dc = vctl_run
destroy all

* Measure the differential capacitance on ainp, every channel switch off
echo "sampler_channel: capacitance on the amplifier input"
op
ac lin 1 10meg 10meg
let cp_total = imag(1/v(ainp))/(2*pi*10meg)
let cp_ainp_ff = cp_total/1f
print cp_ainp_ff

shell PYTHONPATH=$ROOT/python python3 -m wgain.cputime
.endc
.end
