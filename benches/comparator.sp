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
*
* From period 12 the residue slews from the other channel's zero, as the core
* drives it at ss (85 C, 1.62 V) during calibration, and reaches its level
* about 2 ns before p2e falls. Periods 14-15 and 18-19 approach it from a 2.5%
* overshoot.
*
* period  pol  cm (V)  vod (mV)  expected dec
* 12-13    0    0.90   -399 -401   1 0   slewing
* 14-15    0    0.90   -399 -401   1 0   from an overshoot
* 16-17    1    0.90   +401 +399   1 0   slewing
* 18-19    1    0.90   +401 +399   1 0   from an overshoot
*    20    cmp_en low, residue still switching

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
vpol pol_src 0 pwl(0 0 130.7n 0 130.8n {vdd} 250.7n {vdd} 250.8n 0 330.7n 0 330.8n {vdd})
xbufpol pol_src vss vss vdd vdd pol sky130_fd_sc_hd__buf_2
ven en_src 0 pwl(0 0 10.7n 0 10.8n {vdd} 410.7n {vdd} 410.8n 0)
xbufen en_src vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2

* Residue through the amplifier's output impedance, 300 ohm and 500 fF a side
vresp resp_src 0 pwl(0n 0.9 10.6n 0.9 10.8n 0.7005 20.5n 0.7005 20.7n 1.0995 30.6n 1.0995 30.8n 0.6995 40.5n
+ 0.6995 40.7n 1.1005 50.6n 1.1005 50.8n 0.6505 60.5n 0.6505 60.7n 1.0995 70.6n 1.0995 70.8n
+ 0.6495 80.5n 0.6495 80.7n 1.1005 90.6n 1.1005 90.8n 0.7505 100.5n 0.7505 100.7n 1.0995 110.6n
+ 1.0995 110.8n 0.7495 120.5n 0.7495 120.7n 1.1005 130.6n 1.1005 130.8n 1.1005 140.5n 1.1005
+ 140.7n 0.6995 150.6n 0.6995 150.8n 1.0995 160.5n 1.0995 160.7n 0.7005 170.6n 0.7005 170.8n
+ 1.0505 180.5n 1.0505 180.7n 0.6995 190.6n 0.6995 190.8n 1.0495 200.5n 1.0495 200.7n 0.7005
+ 210.6n 0.7005 210.8n 1.1505 220.5n 1.1505 220.7n 0.6995 230.6n 0.6995 230.8n 1.1495 240.5n
+ 1.1495 240.7n 0.7005 250.6n 0.7005
+ 250.8n 0.9 252.1n 0.87207 253.1n 0.81621 254.1n 0.76633 255.1n 0.73242 256.1n 0.71247
+ 257.1n 0.70449 258.1n 0.70050 260.5n 0.70050 260.7n 0.9 270.6n 0.9 272.1n 0.87193
+ 273.1n 0.81579 274.1n 0.76567 275.1n 0.73158 276.1n 0.71153 277.1n 0.70351 278.1n 0.69950
+ 280.5n 0.69950 280.7n 0.9 290.6n 0.9 292.1n 0.87008 293.1n 0.81022 294.1n 0.75636
+ 295.1n 0.71646 296.1n 0.69651 297.1n 0.69551 298.1n 0.69851 299.1n 0.70050 300.5n 0.70050
+ 300.7n 0.9 310.6n 0.9 312.1n 0.86993 313.1n 0.80978 314.1n 0.75564 315.1n 0.71554
+ 316.1n 0.69549 317.1n 0.69449 318.1n 0.69749 319.1n 0.69950 320.5n 0.69950 320.7n 0.9
+ 330.6n 0.9 332.1n 0.92807 333.1n 0.98421 334.1n 1.03434 335.1n 1.06842 336.1n 1.08847
+ 337.1n 1.09649 338.1n 1.10050 340.5n 1.10050 340.7n 0.9 350.6n 0.9 352.1n 0.92793
+ 353.1n 0.98379 354.1n 1.03367 355.1n 1.06758 356.1n 1.08753 357.1n 1.09551 358.1n 1.09950
+ 360.5n 1.09950 360.7n 0.9 370.6n 0.9 372.1n 0.93007 373.1n 0.99023 374.1n 1.04436
+ 375.1n 1.08446 376.1n 1.10451 377.1n 1.10551 378.1n 1.10251 379.1n 1.10050 380.5n 1.10050
+ 380.7n 0.9 390.6n 0.9 392.1n 0.92993 393.1n 0.98978 394.1n 1.04364 395.1n 1.08354
+ 396.1n 1.10349 397.1n 1.10449 398.1n 1.10150 399.1n 1.09950 400.5n 1.09950 400.7n 0.9
+ 410.6n 0.9 410.8n 1.025 420.5n 1.025 420.7n 0.775)
vresn resn_src 0 pwl(0n 0.9 10.6n 0.9 10.8n 1.0995 20.5n 1.0995 20.7n 0.7005 30.6n 0.7005 30.8n 1.1005 40.5n
+ 1.1005 40.7n 0.6995 50.6n 0.6995 50.8n 1.0495 60.5n 1.0495 60.7n 0.7005 70.6n 0.7005 70.8n
+ 1.0505 80.5n 1.0505 80.7n 0.6995 90.6n 0.6995 90.8n 1.1495 100.5n 1.1495 100.7n 0.7005 110.6n
+ 0.7005 110.8n 1.1505 120.5n 1.1505 120.7n 0.6995 130.6n 0.6995 130.8n 0.6995 140.5n 0.6995
+ 140.7n 1.1005 150.6n 1.1005 150.8n 0.7005 160.5n 0.7005 160.7n 1.0995 170.6n 1.0995 170.8n
+ 0.6495 180.5n 0.6495 180.7n 1.1005 190.6n 1.1005 190.8n 0.6505 200.5n 0.6505 200.7n 1.0995
+ 210.6n 1.0995 210.8n 0.7495 220.5n 0.7495 220.7n 1.1005 230.6n 1.1005 230.8n 0.7505 240.5n
+ 0.7505 240.7n 1.0995 250.6n 1.0995
+ 250.8n 0.9 252.1n 0.92793 253.1n 0.98379 254.1n 1.03367 255.1n 1.06758 256.1n 1.08753
+ 257.1n 1.09551 258.1n 1.09950 260.5n 1.09950 260.7n 0.9 270.6n 0.9 272.1n 0.92807
+ 273.1n 0.98421 274.1n 1.03434 275.1n 1.06842 276.1n 1.08847 277.1n 1.09649 278.1n 1.10050
+ 280.5n 1.10050 280.7n 0.9 290.6n 0.9 292.1n 0.92993 293.1n 0.98978 294.1n 1.04364
+ 295.1n 1.08354 296.1n 1.10349 297.1n 1.10449 298.1n 1.10150 299.1n 1.09950 300.5n 1.09950
+ 300.7n 0.9 310.6n 0.9 312.1n 0.93007 313.1n 0.99023 314.1n 1.04436 315.1n 1.08446
+ 316.1n 1.10451 317.1n 1.10551 318.1n 1.10251 319.1n 1.10050 320.5n 1.10050 320.7n 0.9
+ 330.6n 0.9 332.1n 0.87193 333.1n 0.81579 334.1n 0.76567 335.1n 0.73158 336.1n 0.71153
+ 337.1n 0.70351 338.1n 0.69950 340.5n 0.69950 340.7n 0.9 350.6n 0.9 352.1n 0.87207
+ 353.1n 0.81621 354.1n 0.76633 355.1n 0.73242 356.1n 0.71247 357.1n 0.70449 358.1n 0.70050
+ 360.5n 0.70050 360.7n 0.9 370.6n 0.9 372.1n 0.86993 373.1n 0.80978 374.1n 0.75564
+ 375.1n 0.71554 376.1n 0.69549 377.1n 0.69449 378.1n 0.69749 379.1n 0.69950 380.5n 0.69950
+ 380.7n 0.9 390.6n 0.9 392.1n 0.87008 393.1n 0.81022 394.1n 0.75636 395.1n 0.71646
+ 396.1n 0.69651 397.1n 0.69551 398.1n 0.69851 399.1n 0.70050 400.5n 0.70050 400.7n 0.9
+ 410.6n 0.9 410.8n 0.775 420.5n 0.775 420.7n 1.025)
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
echo "cmp: transient, 21 periods"
tran 10p 442n

* Check each decision just before and just after the next ph2 rise
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
meas tran supply find v(vdd) at=1n
let half = supply/2
let split = abs(v(xcmp.out_p) - v(xcmp.out_n))
let split_level = 0.9*supply
let wrong = 0
let resolve_worst = 0
let window_worst = 1
let k = 0
echo "period  expected  dec_before  dec_after  clkc_ns  resolve_ns  window_ns"
while k < 20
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
meas tran kick_off_mv max kick from=422n to=442n

* Lead of the latch-side release over the residue switch opening
meas tran t_release when v(xcmp.reset_on)=$&half fall=1 from=35n
meas tran t_disconnect when v(xcmp.residue_on)=$&half fall=1 from=35n
let release_lead_ps = (t_disconnect - t_release)/1p

* Preamplifier output level in ph1, the latch pair's gate voltage
meas tran preamp_out_v find v(xcmp.pre_p) at=39n

let decisions = 20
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
