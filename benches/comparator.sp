cmp: wg_comparator decisions 1 mV either side of both compare levels
* Each period puts one residue on outp/outn during ph2 and the other channel's
* residue (the opposite vod) from 0.5 ns after ph2 falls. The comparator
* samples at the fall of p2e, fires during ph1 and dec is read at the next
* rise of ph2, as the calibration logic reads it.
*
* period  pol  cm (V)  vod (mV)  expected dec
*  0- 1    0    0.90   -399 -401   1 0
*  2- 3    0    0.85   -399 -401   1 0
*  4- 5    0    0.95   -399 -401   1 0
*  6- 7    1    0.90   +401 +399   1 0
*  8- 9    1    0.85   +401 +399   1 0
* 10-11    1    0.95   +401 +399   1 0
*    12    cmp_en low, residue still switching

.param tp=20n

* Supply and references
vdd vdd 0 {vdd}
vss vss 0 0
vcmpp cmp_p_src 0 1.1
rcmpp cmp_p_src cmp_p 200
vcmpn cmp_n_src 0 0.7
rcmpn cmp_n_src cmp_n 200

* Phases, 50 MHz, 100 ps edges, 0.5 ns non-overlap at mid-swing
vph1 ph1_src 0 pulse(0 {vdd} 0.5n 100p 100p 9.4n {tp})
rph1 ph1_src ph1 50
vph2 ph2_src 0 pulse(0 {vdd} 10.5n 100p 100p 9.4n {tp})
rph2 ph2_src ph2 50

* Polarity and enable through kit buffers, changing just after ph2 rises
vpol pol_src 0 pwl(0 0 130.7n 0 130.8n {vdd})
xbufpol pol_src vss vss vdd vdd pol sky130_fd_sc_hd__buf_2
ven en_src 0 pwl(0 0 10.7n 0 10.8n {vdd} 250.7n {vdd} 250.8n 0)
xbufen en_src vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2

* Residue through the amplifier's output impedance, 300 ohm and 500 fF a side
vresp resp_src 0 pwl(0n 0.9 10.6n 0.9 10.8n 0.7005 20.5n 0.7005 20.7n 1.0995 30.6n 1.0995 30.8n 0.6995 40.5n
+ 0.6995 40.7n 1.1005 50.6n 1.1005 50.8n 0.6505 60.5n 0.6505 60.7n 1.0995 70.6n 1.0995 70.8n
+ 0.6495 80.5n 0.6495 80.7n 1.1005 90.6n 1.1005 90.8n 0.7505 100.5n 0.7505 100.7n 1.0995 110.6n
+ 1.0995 110.8n 0.7495 120.5n 0.7495 120.7n 1.1005 130.6n 1.1005 130.8n 1.1005 140.5n 1.1005
+ 140.7n 0.6995 150.6n 0.6995 150.8n 1.0995 160.5n 1.0995 160.7n 0.7005 170.6n 0.7005 170.8n
+ 1.0505 180.5n 1.0505 180.7n 0.6995 190.6n 0.6995 190.8n 1.0495 200.5n 1.0495 200.7n 0.7005
+ 210.6n 0.7005 210.8n 1.1505 220.5n 1.1505 220.7n 0.6995 230.6n 0.6995 230.8n 1.1495 240.5n
+ 1.1495 240.7n 0.7005 250.6n 0.7005 250.8n 1.025 260.5n 1.025 260.7n 0.775)
vresn resn_src 0 pwl(0n 0.9 10.6n 0.9 10.8n 1.0995 20.5n 1.0995 20.7n 0.7005 30.6n 0.7005 30.8n 1.1005 40.5n
+ 1.1005 40.7n 0.6995 50.6n 0.6995 50.8n 1.0495 60.5n 1.0495 60.7n 0.7005 70.6n 0.7005 70.8n
+ 1.0505 80.5n 1.0505 80.7n 0.6995 90.6n 0.6995 90.8n 1.1495 100.5n 1.1495 100.7n 0.7005 110.6n
+ 0.7005 110.8n 1.1505 120.5n 1.1505 120.7n 0.6995 130.6n 0.6995 130.8n 0.6995 140.5n 0.6995
+ 140.7n 1.1005 150.6n 1.1005 150.8n 0.7005 160.5n 0.7005 160.7n 1.0995 170.6n 1.0995 170.8n
+ 0.6495 180.5n 0.6495 180.7n 1.1005 190.6n 1.1005 190.8n 0.6505 200.5n 0.6505 200.7n 1.0995
+ 210.6n 1.0995 210.8n 0.7495 220.5n 0.7495 220.7n 1.1005 230.6n 1.1005 230.8n 0.7505 240.5n
+ 0.7505 240.7n 1.0995 250.6n 1.0995 250.8n 0.775 260.5n 0.775 260.7n 1.025)
rresp resp_src resp 300
rresn resn_src resn 300
cresp resp vss 500f
cresn resn vss 500f

* Replica of the residue network without the comparator, for its kickback
rrefp resp_src resp_ref 300
rrefn resn_src resn_ref 300
crefp resp_ref vss 500f
crefn resn_ref vss 500f

* Blocks
xclk vdd vss ph1 ph2 cmp_en p1 p1e p2 p2e clkc wg_clkgen
xcmp vdd vss resp resn cmp_p cmp_n p1 p2e clkc pol cmp_en dec wg_comparator

* Phase loads of the samplers and the core
cloadp1 p1 vss 200f
cloadp2 p2 vss 200f
cloadp1e p1e vss 30f
cloadp2e p2e vss 30f
cdec dec vss 2f

.control
save v(vdd) v(dec) v(clkc) v(ph2) v(p2) v(p2e) v(resp) v(resn) v(resp_ref) v(resn_ref)
+ v(xcmp.out_p) v(xcmp.out_n) v(xcmp.in_p) v(xcmp.in_n) v(xcmp.pre_p) v(xcmp.pre_n)
+ v(xcmp.reset_on) v(xcmp.residue_on)
echo "cmp: transient, 13 periods"
tran 10p 282n

* Check each decision just before and just after the next ph2 rise
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0
meas tran supply find v(vdd) at=1n
let half = supply/2
let split = abs(v(xcmp.out_p) - v(xcmp.out_n))
let split_level = 0.9*supply
let wrong = 0
let resolve_worst = 0
let window_worst = 1
let k = 0
echo "period  expected  dec_before  dec_after  clkc_ns  resolve_ns  window_ns"
while k < 12
  let t_rise = 10.55n + 20n*(k + 1)
  let t_before = t_rise - 0.1n
  let t_after = t_rise + 0.5n
  let t_start = t_rise - 20n
  meas tran dec_before find v(dec) at=$&t_before
  meas tran dec_after find v(dec) at=$&t_after
  let bit_before = dec_before gt half
  let bit_after = dec_after gt half
  let want = expected[k]
  if (bit_before ne want) | (bit_after ne want)
    let wrong = wrong + 1
  end

  * Time clkc and the split of the latch outputs, with sentinels for a miss
  let t_clkc = t_rise
  let t_split = t_rise + 10n
  meas tran t_clkc when v(clkc)=$&half rise=1 from=$&t_start to=$&t_rise
  meas tran t_split when split=$&split_level rise=1 from=$&t_clkc to=$&t_rise
  let resolve = t_split - t_clkc
  let window = t_rise - t_clkc
  if resolve gt resolve_worst
    let resolve_worst = resolve
  end
  if window lt window_worst
    let window_worst = window
  end
  let resolve_ns = resolve/1n
  let window_ns = window/1n
  let clkc_ns = t_clkc/1n
  echo "$&k  $&want  $&bit_before  $&bit_after  $&clkc_ns  $&resolve_ns  $&window_ns"
  let k = k + 1
end

* Kickback on the residue against its replica
let kick = abs((v(resp) - v(resp_ref)) - (v(resn) - v(resn_ref)))/1m
meas tran kick_release_mv max kick from=39.5n to=40.45n
meas tran kick_off_mv max kick from=262n to=282n

* Lead of the latch-side release over the residue switch opening
meas tran t_release when v(xcmp.reset_on)=$&half fall=1 from=35n
meas tran t_disconnect when v(xcmp.residue_on)=$&half fall=1 from=35n
let release_lead_ps = (t_disconnect - t_release)/1p

* Preamplifier output level in ph1, the latch pair's gate voltage
meas tran preamp_out_v find v(xcmp.pre_p) at=39n

let decisions = 12
let wrong_decisions = wrong
let resolve_ns = resolve_worst/1n
let resolve_window_ns = window_worst/1n
let resolve_margin_ns = resolve_window_ns/3 - resolve_ns
print decisions wrong_decisions resolve_ns resolve_window_ns resolve_margin_ns
print release_lead_ps kick_release_mv kick_off_mv preamp_out_v

* Run time of this run, for the CPU budget
rusage totalcputime
.endc
.end
