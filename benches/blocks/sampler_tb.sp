sampler_tb: both channels with wg_clkgen and wg_bias, ideal amplifier input
* The amplifier input is an ideal 5 fF a side, so the capacitance and memory
* figures here are the sampler's own. Channel 2 takes vcm on its calibration
* pins, as in the top.

* Supply and references
vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 100
ibias 0 ibias 20u
vcalp cal_p_src 0 1.0
rcalp cal_p_src cal_p 100
vcaln cal_n_src 0 0.8
rcaln cal_n_src cal_n 100

* Phases, 50 MHz, 0.5 ns non-overlap at mid-swing
vph1 ph1_src 0 pulse(0 {vdd} 0.5n 100p 100p 9.4n 20n)
rph1 ph1_src ph1 50
vph2 ph2_src 0 pulse(0 {vdd} 10.5n 100p 100p 9.4n 20n)
rph2 ph2_src ph2 50

* Input: vid +200 mV, then -100 mV from 60.7 ns (after channel 2 samples), then a 250 mV peak sine at
* bin 29 of a 64-point interleaved record from 160 ns
vinpdc inp_dc 0 pwl(0 1.0 60.7n 1.0 60.9n 0.85 160n 0.85 160.2n 0.9)
vinpac inp_src inp_dc sin(0 0.125 45.3125meg 160.2n 0 0)
rinp inp_src inp 200
vinndc inn_dc 0 pwl(0 0.8 60.7n 0.8 60.9n 0.95 160n 0.95 160.2n 0.9)
vinnac inn_src inn_dc sin(0 -0.125 45.3125meg 160.2n 0 0)
rinn inn_src inn 200

* Controls through kit buffers, changing just after ph2 rises
* sel is high from 70 ns to 150 ns, pol from 110 ns to 150 ns.
vsel sel_src 0 pwl(0 0 70.7n 0 70.8n {vdd} 150.7n {vdd} 150.8n 0)
xbufsel sel_src 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
vpol pol_src 0 pwl(0 0 110.7n 0 110.8n {vdd} 150.7n {vdd} 150.8n 0)
xbufpol pol_src 0 0 vdd vdd pol sky130_fd_sc_hd__buf_2

* Blocks, with vcmi from its own generator, so the top-plate charge that
* each phase pushes into vcmi moves it as it will in the whole circuit
xbias vdd vss ibias vbp vbpc vbn iref vbcm vcmi wg_bias
xclk vdd vss ph1 ph2 vss p1 p1e p2 p2e clkc wg_clkgen
xch1 vdd vss inp inn cal_p cal_n vcm vcmi topp topn p1 p1e p2 sel pol wg_sampler
xch2 vdd vss inp inn vcm vcm vcm vcmi topp topn p2 p2e p1 sel pol wg_sampler

* Loads: core and comparator switches on each phase, amplifier input as an
* ideal capacitor with a 1 Gohm leak that only fixes the operating point
cloadp1 p1 0 100f
cloadp2 p2 0 100f
campp topp 0 5f
campn topn 0 5f
rleakp topp vcmi 1g
rleakn topn vcmi 1g
iprobe 0 topp dc 0 ac 1

* Signal switch alone for Ron, tracking in ph1 from a 0.775 to 1.025 V stair
* (one 25 mV step a period, 0.775 V in the period from 200 ns) into its output
* held 1 mV below
vddron vddron 0 {vdd}
xroninv p1 ron_hold vddron vss wg_sampler_inv wn=2 wp=4
xron ron_in ron_out p1 ron_hold vddron vss wg_sampler_boot
vron ron_in 0 pwl(0 0.775 220n 0.775 220.1n 0.8 240n 0.8 240.1n 0.825 260n 0.825 260.1n 0.85
+ 280n 0.85 280.1n 0.875 300n 0.875 300.1n 0.9 320n 0.9 320.1n 0.925 340n 0.925 340.1n 0.95
+ 360n 0.95 360.1n 0.975 380n 0.975 380.1n 1.0 400n 1.0 400.1n 1.025)
eron ron_out 0 vol='v(ron_in) - 1m'

.control
set num_threads=1

* Capacitance on topp with both channels off, at 1 MHz
echo "sampler_tb: capacitance on topp"
op
ac lin 1 1meg 1meg
let c_topp = imag(1/v(topp))/(2*pi*1meg)
let c_sampler_ff = (c_topp - 5f)/1f
print c_sampler_ff
echo "capacitance the two channels put on topp, switches off (fF): $&c_sampler_ff"
destroy all

* Transient
echo "sampler_tb: transient, 41 periods"
save v(vdd) v(vcmi) v(topp) v(topn) v(ph1) v(ph2) v(p1) v(p1e) v(p2) v(p2e) v(xch1.reset_off) v(xch1.sig_on) v(xch1.amp_on) v(xch1.amp_off) v(xch2.amp_on) v(xch2.amp_off) i(vdd) i(vron)
tran 100p 821n

* Signal switch Ron at the end of each track, periods 10 to 20
let n = 0
let ron = vector(11)
while n < 11
  let t_start = 207n + n*20n
  let t_read = 209n + n*20n
  meas tran ron_current avg i(vron) from=$&t_start to=$&t_read
  let ron[n] = 1m/abs(ron_current)
  let n = n + 1
end
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let ron_at_vcm = ron[5]
let ron_swing = ron_max - ron_min
print ron_max ron_min ron_at_vcm ron_swing
echo "Ron from 0.775 to 1.025 V in 25 mV steps (ohm): $&ron"

* Phase timing, period 2
meas tran vdd_level find v(vdd) at=1n
let low = 0.1*vdd_level
let half = 0.5*vdd_level
let high = 0.9*vdd_level
meas tran ph1_rise when v(ph1)=$&half rise=3
meas tran ph1_fall when v(ph1)=$&half fall=3
meas tran ph2_rise when v(ph2)=$&half rise=3
meas tran ph2_fall when v(ph2)=$&half fall=3
meas tran p1_rise when v(p1)=$&half rise=3
meas tran p1_fall when v(p1)=$&half fall=3
meas tran p1e_rise when v(p1e)=$&half rise=3
meas tran p1e_fall when v(p1e)=$&half fall=3
meas tran p2_rise when v(p2)=$&half rise=3
meas tran p2_fall when v(p2)=$&half fall=3
meas tran p2e_fall when v(p2e)=$&half fall=3
meas tran p2_fall_before when v(p2)=$&half fall=2
meas tran p1_edge trig v(p1) val=$&low rise=3 targ v(p1) val=$&high rise=3
meas tran reset_open when v(xch1.reset_off)=$&half rise=3
meas tran signal_open when v(xch1.sig_on)=$&half fall=3
meas tran amp_close when v(xch1.amp_on)=$&half rise=3
let d_p1_rise = (p1_rise - ph1_rise)/1p
let d_p1_fall = (p1_fall - ph1_fall)/1p
let d_p2_rise = (p2_rise - ph2_rise)/1p
let d_p2_fall = (p2_fall - ph2_fall)/1p
let lead_p1e = (p1_fall - p1e_fall)/1p
let lead_p2e = (p2_fall - p2e_fall)/1p
let p1e_after_p1 = (p1e_rise - p1_rise)/1p
let gap_p2_p1e = (p1e_rise - p2_fall_before)/1p
let lead_switch = (signal_open - reset_open)/1p
let gap_switch = (amp_close - signal_open)/1p
let p1_edge_ps = p1_edge/1p
echo "delay ph1 to p1, rise and fall (ps): $&d_p1_rise $&d_p1_fall"
echo "delay ph2 to p2, rise and fall (ps): $&d_p2_rise $&d_p2_fall"
echo "p1e and p2e fall ahead of p1 and p2 by (ps): $&lead_p1e $&lead_p2e"
echo "p1e rises after p1 by (ps): $&p1e_after_p1"
echo "p1e rises after p2 falls by (ps): $&gap_p2_p1e"
echo "p1 10-90 rise time (ps): $&p1_edge_ps"
echo "channel 1 top-plate reset opens ahead of the signal switch by (ps): $&lead_switch"
echo "channel 1 amplify switches close after the signal switch opens by (ps): $&gap_switch"

* Amplify switches against the phase pins, each gate through vdd/2
meas tran amp1_on_rise when v(xch1.amp_on)=$&half rise=3
meas tran amp1_off_fall when v(xch1.amp_off)=$&half fall=3
meas tran amp1_on_fall when v(xch1.amp_on)=$&half fall=3
meas tran amp1_off_rise when v(xch1.amp_off)=$&half rise=3
meas tran amp2_on_fall when v(xch2.amp_on)=$&half fall=3
meas tran amp2_off_rise when v(xch2.amp_off)=$&half rise=3
meas tran amp2_on_rise when v(xch2.amp_on)=$&half rise=4
meas tran amp2_off_fall when v(xch2.amp_off)=$&half fall=4
meas tran ph1_rise_next when v(ph1)=$&half rise=4
let edge_to_amp_vcm_ps = (amp1_on_rise - ph2_rise)/1p
let edge_to_amp_top_ps = (amp1_off_fall - ph2_rise)/1p
let edge_to_amp2_top_ps = (amp2_off_fall - ph1_rise_next)/1p
let amp1_closed = amp1_on_rise
if amp1_off_fall lt amp1_closed
  let amp1_closed = amp1_off_fall
end
let amp2_open = amp2_on_fall
if amp2_off_rise gt amp2_open
  let amp2_open = amp2_off_rise
end
let amp2_closed = amp2_on_rise
if amp2_off_fall lt amp2_closed
  let amp2_closed = amp2_off_fall
end
let amp1_open = amp1_on_fall
if amp1_off_rise gt amp1_open
  let amp1_open = amp1_off_rise
end
let amp_gap_21_ps = (amp1_closed - amp2_open)/1p
let amp_gap_12_ps = (amp2_closed - amp1_open)/1p
print edge_to_amp_vcm_ps edge_to_amp_top_ps edge_to_amp2_top_ps amp_gap_21_ps amp_gap_12_ps

* Sampled values at the end of each amplify phase
let vout = v(topp) - v(topn)
compose read_time values 39.9n 49.9n 79.9n 99.9n 109.9n 139.9n 149.9n
compose read_vid values 0.2 0.2 (-0.1) 0.2 0 (-0.2) 0
compose read_case values 1 2 3 4 5 6 7
echo "case  vid_mV  vout_mV  vout/(-vid)"
let k = 0
while k < 7
  let t_read = read_time[k]
  meas tran vout_read find vout at=$&t_read
  let ratio = 0
  if abs(read_vid[k]) gt 0.01
    let ratio = -vout_read/read_vid[k]
  end
  let vid_mv = read_vid[k]/1m
  let vout_mv = vout_read/1m
  let case_now = read_case[k]
  echo "$&case_now  $&vid_mv  $&vout_mv  $&ratio"
  let k = k + 1
end
echo "cases: 1 and 3 channel 1 signal, 2 channel 2 signal, 4 and 6 calibration pol 0 and 1, 5 and 7 channel 2's zero sample"

* Memory of the previous sample, from case 3 after a +200 mV sample at 69.9 ns
meas tran vout_steady find vout at=39.9n
meas tran vout_before find vout at=69.9n
meas tran vout_after find vout at=79.9n
let ratio_steady = -vout_steady/0.2
let memory = (0.1*ratio_steady - vout_after)/(0.1*ratio_steady - vout_before)
let attenuation = ratio_steady*(1 - memory)
let memory_pct = 100*memory
echo "memory of the previous sample (%): $&memory_pct"
echo "attenuation of a single sample, Cs/(Cs+Cp+Ctop): $&attenuation"
print memory_pct attenuation

* vcmi at the operating point and over the sine record
meas tran vcmi_start find v(vcmi) at=0
meas tran vcmi_record avg v(vcmi) from=180n to=820n
echo "vcmi at the operating point and averaged over the sine record (V): $&vcmi_start $&vcmi_record"

* Supply current over the sine record
meas tran idd_avg avg i(vdd) from=180n to=820n
let power_uw = -idd_avg*vdd_level/1u
echo "supply power, wg_bias, wg_clkgen and two samplers (uW): $&power_uw"
print power_uw

* Sampled-sine spectrum, harmonics 2 to 9 folded into 64 bins
let record = vector(64)
let n = 0
while n < 64
  let t_read = 189.9n + n*10n
  meas tran vout_read find vout at=$&t_read
  let record[n] = vout_read
  let n = n + 1
end
let index = vector(64)
compose harmonic_bins values 6 23 12 17 18 11 24 5
let re = mean(record*cos(2*pi*29*index/64))
let im = mean(record*sin(2*pi*29*index/64))
let fundamental = 2*sqrt(re^2 + im^2)
let harmonic_power = 0
let h = 0
while h < 8
  let bin = harmonic_bins[h]
  let re = mean(record*cos(2*pi*bin*index/64))
  let im = mean(record*sin(2*pi*bin*index/64))
  let harmonic_power = harmonic_power + 4*(re^2 + im^2)
  let order = h + 2
  let hd_db = 20*log10(2*sqrt(re^2 + im^2)/fundamental)
  echo "harmonic $&order in bin $&bin (dBc): $&hd_db"
  let h = h + 1
end
let re = mean(record*cos(2*pi*3*index/64))
let im = mean(record*sin(2*pi*3*index/64))
let image_db = 20*log10(2*sqrt(re^2 + im^2)/fundamental)
let thd_db = 10*log10(harmonic_power/fundamental^2)
let fundamental_mv = fundamental/1m
echo "fundamental at topp-topn (mV peak): $&fundamental_mv"
echo "THD, harmonics 2 to 9 (dB): $&thd_db"
echo "interleaving image at bin 3 (dBc): $&image_db"
print fundamental_mv thd_db image_db

shell PYTHONPATH=$ROOT/python python3 -m wgain.cputime
.endc
.end
