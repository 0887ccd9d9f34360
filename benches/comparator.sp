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
* about 2 ns before p2e falls (1 ns with 100 MHz phases, where the slew is
* compressed into the shorter ph2). Periods 14-15 and 18-19 approach it from a
* 2.5% overshoot.
*
* period  pol  cm (V)  vod (mV)  expected dec
* 12-13    0    0.90   -399 -401   1 0   slewing
* 14-15    0    0.90   -399 -401   1 0   from an overshoot
* 16-17    1    0.90   +401 +399   1 0   slewing
* 18-19    1    0.90   +401 +399   1 0   from an overshoot
*    20    cmp_en low, residue still switching

.param fphase=50e6 tp={1/fphase} tedge=100p tnov=0.5n pw={tp/2-tnov-tedge}
.param slew={(tp/2-1.2n)/8.8}
.csparam tp={tp}

* Supply and references
vdd vdd 0 {vdd}
vss vss 0 0
vcmpp cmp_p_src 0 1.1
rcmpp cmp_p_src cmp_p 200
vcmpn cmp_n_src 0 0.7
rcmpn cmp_n_src cmp_n 200

* Phases, 100 ps edges, 0.5 ns non-overlap at mid-swing
vph1 ph1_src 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {pw} {tp})
rph1 ph1_src ph1 50
vph2 ph2_src 0 pulse(0 {vdd} {tp/2+0.5n} {tedge} {tedge} {pw} {tp})
rph2 ph2_src ph2 50

* Polarity and enable through kit buffers, changing just after ph2 rises
vpol pol_src 0 pwl(0 0 {6*tp+tp/2+0.7n} 0 {6*tp+tp/2+0.8n} {vdd} {12*tp+tp/2+0.7n} {vdd}
+ {12*tp+tp/2+0.8n} 0 {16*tp+tp/2+0.7n} 0 {16*tp+tp/2+0.8n} {vdd})
xbufpol pol_src vss vss vdd vdd pol sky130_fd_sc_hd__buf_2
ven en_src 0 pwl(0 0 {tp/2+0.7n} 0 {tp/2+0.8n} {vdd} {20*tp+tp/2+0.7n} {vdd} {20*tp+tp/2+0.8n} 0)
xbufen en_src vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2

* Residue through the amplifier's output impedance, 300 ohm and 500 fF a side
vresp resp_src 0 pwl(0 0.9 {tp/2+0.6n} 0.9 {tp/2+0.8n} 0.7005 {1*tp+0.5n} 0.7005 {1*tp+0.7n} 1.0995
+ {1*tp+tp/2+0.6n} 1.0995 {1*tp+tp/2+0.8n} 0.6995 {2*tp+0.5n} 0.6995 {2*tp+0.7n} 1.1005
+ {2*tp+tp/2+0.6n} 1.1005 {2*tp+tp/2+0.8n} 0.6505 {3*tp+0.5n} 0.6505 {3*tp+0.7n} 1.0995
+ {3*tp+tp/2+0.6n} 1.0995 {3*tp+tp/2+0.8n} 0.6495 {4*tp+0.5n} 0.6495 {4*tp+0.7n} 1.1005
+ {4*tp+tp/2+0.6n} 1.1005 {4*tp+tp/2+0.8n} 0.7505 {5*tp+0.5n} 0.7505 {5*tp+0.7n} 1.0995
+ {5*tp+tp/2+0.6n} 1.0995 {5*tp+tp/2+0.8n} 0.7495 {6*tp+0.5n} 0.7495 {6*tp+0.7n} 1.1005
+ {6*tp+tp/2+0.6n} 1.1005 {6*tp+tp/2+0.8n} 1.1005 {7*tp+0.5n} 1.1005 {7*tp+0.7n} 0.6995
+ {7*tp+tp/2+0.6n} 0.6995 {7*tp+tp/2+0.8n} 1.0995 {8*tp+0.5n} 1.0995 {8*tp+0.7n} 0.7005
+ {8*tp+tp/2+0.6n} 0.7005 {8*tp+tp/2+0.8n} 1.0505 {9*tp+0.5n} 1.0505 {9*tp+0.7n} 0.6995
+ {9*tp+tp/2+0.6n} 0.6995 {9*tp+tp/2+0.8n} 1.0495 {10*tp+0.5n} 1.0495 {10*tp+0.7n} 0.7005
+ {10*tp+tp/2+0.6n} 0.7005 {10*tp+tp/2+0.8n} 1.1505 {11*tp+0.5n} 1.1505 {11*tp+0.7n} 0.6995
+ {11*tp+tp/2+0.6n} 0.6995 {11*tp+tp/2+0.8n} 1.1495 {12*tp+0.5n} 1.1495 {12*tp+0.7n} 0.7005
+ {12*tp+tp/2+0.6n} 0.7005 {12*tp+tp/2+0.8n} 0.9 {12*tp+tp/2+0.8n+1.3*slew} 0.87207
+ {12*tp+tp/2+0.8n+2.3*slew} 0.81621 {12*tp+tp/2+0.8n+3.3*slew} 0.76633
+ {12*tp+tp/2+0.8n+4.3*slew} 0.73242 {12*tp+tp/2+0.8n+5.3*slew} 0.71247
+ {12*tp+tp/2+0.8n+6.3*slew} 0.70449 {12*tp+tp/2+0.8n+7.3*slew} 0.70050 {13*tp+0.5n} 0.70050
+ {13*tp+0.7n} 0.9 {13*tp+tp/2+0.6n} 0.9 {13*tp+tp/2+0.8n+1.3*slew} 0.87193
+ {13*tp+tp/2+0.8n+2.3*slew} 0.81579 {13*tp+tp/2+0.8n+3.3*slew} 0.76567
+ {13*tp+tp/2+0.8n+4.3*slew} 0.73158 {13*tp+tp/2+0.8n+5.3*slew} 0.71153
+ {13*tp+tp/2+0.8n+6.3*slew} 0.70351 {13*tp+tp/2+0.8n+7.3*slew} 0.69950 {14*tp+0.5n} 0.69950
+ {14*tp+0.7n} 0.9 {14*tp+tp/2+0.6n} 0.9 {14*tp+tp/2+0.8n+1.3*slew} 0.87008
+ {14*tp+tp/2+0.8n+2.3*slew} 0.81022 {14*tp+tp/2+0.8n+3.3*slew} 0.75636
+ {14*tp+tp/2+0.8n+4.3*slew} 0.71646 {14*tp+tp/2+0.8n+5.3*slew} 0.69651
+ {14*tp+tp/2+0.8n+6.3*slew} 0.69551 {14*tp+tp/2+0.8n+7.3*slew} 0.69851
+ {14*tp+tp/2+0.8n+8.3*slew} 0.70050 {15*tp+0.5n} 0.70050 {15*tp+0.7n} 0.9
+ {15*tp+tp/2+0.6n} 0.9 {15*tp+tp/2+0.8n+1.3*slew} 0.86993 {15*tp+tp/2+0.8n+2.3*slew} 0.80978
+ {15*tp+tp/2+0.8n+3.3*slew} 0.75564 {15*tp+tp/2+0.8n+4.3*slew} 0.71554
+ {15*tp+tp/2+0.8n+5.3*slew} 0.69549 {15*tp+tp/2+0.8n+6.3*slew} 0.69449
+ {15*tp+tp/2+0.8n+7.3*slew} 0.69749 {15*tp+tp/2+0.8n+8.3*slew} 0.69950 {16*tp+0.5n} 0.69950
+ {16*tp+0.7n} 0.9 {16*tp+tp/2+0.6n} 0.9 {16*tp+tp/2+0.8n+1.3*slew} 0.92807
+ {16*tp+tp/2+0.8n+2.3*slew} 0.98421 {16*tp+tp/2+0.8n+3.3*slew} 1.03434
+ {16*tp+tp/2+0.8n+4.3*slew} 1.06842 {16*tp+tp/2+0.8n+5.3*slew} 1.08847
+ {16*tp+tp/2+0.8n+6.3*slew} 1.09649 {16*tp+tp/2+0.8n+7.3*slew} 1.10050 {17*tp+0.5n} 1.10050
+ {17*tp+0.7n} 0.9 {17*tp+tp/2+0.6n} 0.9 {17*tp+tp/2+0.8n+1.3*slew} 0.92793
+ {17*tp+tp/2+0.8n+2.3*slew} 0.98379 {17*tp+tp/2+0.8n+3.3*slew} 1.03367
+ {17*tp+tp/2+0.8n+4.3*slew} 1.06758 {17*tp+tp/2+0.8n+5.3*slew} 1.08753
+ {17*tp+tp/2+0.8n+6.3*slew} 1.09551 {17*tp+tp/2+0.8n+7.3*slew} 1.09950 {18*tp+0.5n} 1.09950
+ {18*tp+0.7n} 0.9 {18*tp+tp/2+0.6n} 0.9 {18*tp+tp/2+0.8n+1.3*slew} 0.93007
+ {18*tp+tp/2+0.8n+2.3*slew} 0.99023 {18*tp+tp/2+0.8n+3.3*slew} 1.04436
+ {18*tp+tp/2+0.8n+4.3*slew} 1.08446 {18*tp+tp/2+0.8n+5.3*slew} 1.10451
+ {18*tp+tp/2+0.8n+6.3*slew} 1.10551 {18*tp+tp/2+0.8n+7.3*slew} 1.10251
+ {18*tp+tp/2+0.8n+8.3*slew} 1.10050 {19*tp+0.5n} 1.10050 {19*tp+0.7n} 0.9
+ {19*tp+tp/2+0.6n} 0.9 {19*tp+tp/2+0.8n+1.3*slew} 0.92993 {19*tp+tp/2+0.8n+2.3*slew} 0.98978
+ {19*tp+tp/2+0.8n+3.3*slew} 1.04364 {19*tp+tp/2+0.8n+4.3*slew} 1.08354
+ {19*tp+tp/2+0.8n+5.3*slew} 1.10349 {19*tp+tp/2+0.8n+6.3*slew} 1.10449
+ {19*tp+tp/2+0.8n+7.3*slew} 1.10150 {19*tp+tp/2+0.8n+8.3*slew} 1.09950 {20*tp+0.5n} 1.09950
+ {20*tp+0.7n} 0.9 {20*tp+tp/2+0.6n} 0.9 {20*tp+tp/2+0.8n} 1.025 {21*tp+0.5n} 1.025
+ {21*tp+0.7n} 0.775)
vresn resn_src 0 pwl(0 0.9 {tp/2+0.6n} 0.9 {tp/2+0.8n} 1.0995 {1*tp+0.5n} 1.0995 {1*tp+0.7n} 0.7005
+ {1*tp+tp/2+0.6n} 0.7005 {1*tp+tp/2+0.8n} 1.1005 {2*tp+0.5n} 1.1005 {2*tp+0.7n} 0.6995
+ {2*tp+tp/2+0.6n} 0.6995 {2*tp+tp/2+0.8n} 1.0495 {3*tp+0.5n} 1.0495 {3*tp+0.7n} 0.7005
+ {3*tp+tp/2+0.6n} 0.7005 {3*tp+tp/2+0.8n} 1.0505 {4*tp+0.5n} 1.0505 {4*tp+0.7n} 0.6995
+ {4*tp+tp/2+0.6n} 0.6995 {4*tp+tp/2+0.8n} 1.1495 {5*tp+0.5n} 1.1495 {5*tp+0.7n} 0.7005
+ {5*tp+tp/2+0.6n} 0.7005 {5*tp+tp/2+0.8n} 1.1505 {6*tp+0.5n} 1.1505 {6*tp+0.7n} 0.6995
+ {6*tp+tp/2+0.6n} 0.6995 {6*tp+tp/2+0.8n} 0.6995 {7*tp+0.5n} 0.6995 {7*tp+0.7n} 1.1005
+ {7*tp+tp/2+0.6n} 1.1005 {7*tp+tp/2+0.8n} 0.7005 {8*tp+0.5n} 0.7005 {8*tp+0.7n} 1.0995
+ {8*tp+tp/2+0.6n} 1.0995 {8*tp+tp/2+0.8n} 0.6495 {9*tp+0.5n} 0.6495 {9*tp+0.7n} 1.1005
+ {9*tp+tp/2+0.6n} 1.1005 {9*tp+tp/2+0.8n} 0.6505 {10*tp+0.5n} 0.6505 {10*tp+0.7n} 1.0995
+ {10*tp+tp/2+0.6n} 1.0995 {10*tp+tp/2+0.8n} 0.7495 {11*tp+0.5n} 0.7495 {11*tp+0.7n} 1.1005
+ {11*tp+tp/2+0.6n} 1.1005 {11*tp+tp/2+0.8n} 0.7505 {12*tp+0.5n} 0.7505 {12*tp+0.7n} 1.0995
+ {12*tp+tp/2+0.6n} 1.0995 {12*tp+tp/2+0.8n} 0.9 {12*tp+tp/2+0.8n+1.3*slew} 0.92793
+ {12*tp+tp/2+0.8n+2.3*slew} 0.98379 {12*tp+tp/2+0.8n+3.3*slew} 1.03367
+ {12*tp+tp/2+0.8n+4.3*slew} 1.06758 {12*tp+tp/2+0.8n+5.3*slew} 1.08753
+ {12*tp+tp/2+0.8n+6.3*slew} 1.09551 {12*tp+tp/2+0.8n+7.3*slew} 1.09950 {13*tp+0.5n} 1.09950
+ {13*tp+0.7n} 0.9 {13*tp+tp/2+0.6n} 0.9 {13*tp+tp/2+0.8n+1.3*slew} 0.92807
+ {13*tp+tp/2+0.8n+2.3*slew} 0.98421 {13*tp+tp/2+0.8n+3.3*slew} 1.03434
+ {13*tp+tp/2+0.8n+4.3*slew} 1.06842 {13*tp+tp/2+0.8n+5.3*slew} 1.08847
+ {13*tp+tp/2+0.8n+6.3*slew} 1.09649 {13*tp+tp/2+0.8n+7.3*slew} 1.10050 {14*tp+0.5n} 1.10050
+ {14*tp+0.7n} 0.9 {14*tp+tp/2+0.6n} 0.9 {14*tp+tp/2+0.8n+1.3*slew} 0.92993
+ {14*tp+tp/2+0.8n+2.3*slew} 0.98978 {14*tp+tp/2+0.8n+3.3*slew} 1.04364
+ {14*tp+tp/2+0.8n+4.3*slew} 1.08354 {14*tp+tp/2+0.8n+5.3*slew} 1.10349
+ {14*tp+tp/2+0.8n+6.3*slew} 1.10449 {14*tp+tp/2+0.8n+7.3*slew} 1.10150
+ {14*tp+tp/2+0.8n+8.3*slew} 1.09950 {15*tp+0.5n} 1.09950 {15*tp+0.7n} 0.9
+ {15*tp+tp/2+0.6n} 0.9 {15*tp+tp/2+0.8n+1.3*slew} 0.93007 {15*tp+tp/2+0.8n+2.3*slew} 0.99023
+ {15*tp+tp/2+0.8n+3.3*slew} 1.04436 {15*tp+tp/2+0.8n+4.3*slew} 1.08446
+ {15*tp+tp/2+0.8n+5.3*slew} 1.10451 {15*tp+tp/2+0.8n+6.3*slew} 1.10551
+ {15*tp+tp/2+0.8n+7.3*slew} 1.10251 {15*tp+tp/2+0.8n+8.3*slew} 1.10050 {16*tp+0.5n} 1.10050
+ {16*tp+0.7n} 0.9 {16*tp+tp/2+0.6n} 0.9 {16*tp+tp/2+0.8n+1.3*slew} 0.87193
+ {16*tp+tp/2+0.8n+2.3*slew} 0.81579 {16*tp+tp/2+0.8n+3.3*slew} 0.76567
+ {16*tp+tp/2+0.8n+4.3*slew} 0.73158 {16*tp+tp/2+0.8n+5.3*slew} 0.71153
+ {16*tp+tp/2+0.8n+6.3*slew} 0.70351 {16*tp+tp/2+0.8n+7.3*slew} 0.69950 {17*tp+0.5n} 0.69950
+ {17*tp+0.7n} 0.9 {17*tp+tp/2+0.6n} 0.9 {17*tp+tp/2+0.8n+1.3*slew} 0.87207
+ {17*tp+tp/2+0.8n+2.3*slew} 0.81621 {17*tp+tp/2+0.8n+3.3*slew} 0.76633
+ {17*tp+tp/2+0.8n+4.3*slew} 0.73242 {17*tp+tp/2+0.8n+5.3*slew} 0.71247
+ {17*tp+tp/2+0.8n+6.3*slew} 0.70449 {17*tp+tp/2+0.8n+7.3*slew} 0.70050 {18*tp+0.5n} 0.70050
+ {18*tp+0.7n} 0.9 {18*tp+tp/2+0.6n} 0.9 {18*tp+tp/2+0.8n+1.3*slew} 0.86993
+ {18*tp+tp/2+0.8n+2.3*slew} 0.80978 {18*tp+tp/2+0.8n+3.3*slew} 0.75564
+ {18*tp+tp/2+0.8n+4.3*slew} 0.71554 {18*tp+tp/2+0.8n+5.3*slew} 0.69549
+ {18*tp+tp/2+0.8n+6.3*slew} 0.69449 {18*tp+tp/2+0.8n+7.3*slew} 0.69749
+ {18*tp+tp/2+0.8n+8.3*slew} 0.69950 {19*tp+0.5n} 0.69950 {19*tp+0.7n} 0.9
+ {19*tp+tp/2+0.6n} 0.9 {19*tp+tp/2+0.8n+1.3*slew} 0.87008 {19*tp+tp/2+0.8n+2.3*slew} 0.81022
+ {19*tp+tp/2+0.8n+3.3*slew} 0.75636 {19*tp+tp/2+0.8n+4.3*slew} 0.71646
+ {19*tp+tp/2+0.8n+5.3*slew} 0.69651 {19*tp+tp/2+0.8n+6.3*slew} 0.69551
+ {19*tp+tp/2+0.8n+7.3*slew} 0.69851 {19*tp+tp/2+0.8n+8.3*slew} 0.70050 {20*tp+0.5n} 0.70050
+ {20*tp+0.7n} 0.9 {20*tp+tp/2+0.6n} 0.9 {20*tp+tp/2+0.8n} 0.775 {21*tp+0.5n} 0.775
+ {21*tp+0.7n} 1.025)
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
let t_stop = 22*tp + 2n
tran 10p $&t_stop

* Check each decision just before and just after the next ph2 rise
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
meas tran supply find v(vdd) at=1n
let half = supply/2
let split = abs(v(xcmp.out_p) - v(xcmp.out_n))
let split_level = 0.9*supply
let wrong = 0
let resolve_worst = 0
let window_worst = 1
let fire_worst = 0
let k = 0
echo "period  expected  dec_before  dec_after  clkc_ns  resolve_ns  window_ns"
while k < 20
  let t_rise = tp/2 + 0.55n + tp*(k + 1)
  let t_before = t_rise - 0.1n
  let t_after = t_rise + 0.5n
  let t_start = t_rise - tp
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
  let fire = t_clkc - (t_rise - tp/2)
  if fire gt fire_worst
    let fire_worst = fire
  end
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
let t_from = 2*tp - 0.5n
let t_to = 2*tp + 0.45n
meas tran kick_release_mv max kick from=$&t_from to=$&t_to
let t_from = 21*tp + 2n
meas tran kick_off_mv max kick from=$&t_from to=$&t_stop

* Lead of the latch-side release over the residue switch opening
let t_from = 1.5*tp + 1.5n
meas tran t_release when v(xcmp.reset_on)=$&half fall=1 from=$&t_from
meas tran t_disconnect when v(xcmp.residue_on)=$&half fall=1 from=$&t_from
let release_lead_ps = (t_disconnect - t_release)/1p

* Preamplifier output level in ph1, the latch pair's gate voltage
let t_read = 2*tp - 1n
meas tran preamp_out_v find v(xcmp.pre_p) at=$&t_read

let decisions = 20
let wrong_decisions = wrong
let resolve_ns = resolve_worst/1n
let resolve_window_ns = window_worst/1n
let resolve_margin_ns = resolve_window_ns/3 - resolve_ns
let clkc_after_ph1_ns = fire_worst/1n
print decisions wrong_decisions resolve_ns resolve_window_ns resolve_margin_ns
print clkc_after_ph1_ns release_lead_ps kick_release_mv kick_off_mv preamp_out_v

* CPU time of this run, for the budget
shell PYTHONPATH=$ROOT/python python3 -m wgain.cputime
.endc
.end
