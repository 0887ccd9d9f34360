model step: sampling channels, wg_core and wg_comparator, pairs at four codes, memory and calibration samples
.include @HEADER@
.include @NETLIST@
* Supply is up from the start with the CM control node near its settled level.
* The input stays at zero until tseq, then takes one level a phase:
*   n  0-9    0 +200 0 -200 0 0 +200 0 -200 0 mV, a +-200 mV pair a channel after zero samples
*   n 10-12   +250 -250 +250 mV, the last two after a sample of the other sign
*   n 13      0
*   n 14-20   calibration input on channel 1 (polarity 0 at n 14 and 16, polarity 1
*             at n 18 and 20), channel 2 on vcm
*   n 21-41   a +-200 mV pair on channel 1 at each of codes 17, 18, 20, 24 and 15, after
*             zero samples
* Channel 1 tracks on even n and channel 2 on odd n, and sample n is amplified in
* phase n + 1. Up to n 20 the code is 16.

.param tp=20n th=10n tnov=0.5n tedge=100p tseq=160n tchange=200p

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
vcmpp cmpps 0 1.1
rcmpp cmpps cmp_p 200
vcmpn cmpns 0 0.7
rcmpn cmpns cmp_n 200

* Phases: ph1 rises at k tp, ph2 at k tp + tp/2
vph1 ph1s 0 pulse(0 {vdd} 0 {tedge} {tedge} {tp/2-tnov-tedge} {tp})
rph1 ph1s ph1 50
vph2 ph2s 0 pulse(0 {vdd} {tp/2} {tedge} {tedge} {tp/2-tnov-tedge} {tp})
rph2 ph2s ph2 50

* Signal input, changed just after each phase edge
.func pairs(n) = abs(n-1) < 0.5 ? 0.2 : abs(n-3) < 0.5 ? -0.2 : abs(n-6) < 0.5 ? 0.2
+ : abs(n-8) < 0.5 ? -0.2 : abs(n-10) < 0.5 ? 0.25 : abs(n-11) < 0.5 ? -0.25
+ : abs(n-12) < 0.5 ? 0.25 : 0
.func codes(n) = (n > 21.5)*(n < 40.5)*(abs(n - 4*floor(n/4) - 2) < 0.5)*0.2
+ - (n > 21.5)*(n < 40.5)*(abs(n - 4*floor(n/4)) < 0.5)*0.2
.func sequence(n) = pairs(n) + codes(n)
.func phase(t) = floor((t - tseq - tchange)/th)
.func blend(t) = min(1, (t - tseq - tchange - phase(t)*th)/(2*tedge))
.func vin(t) = sequence(phase(t)-1) + (sequence(phase(t)) - sequence(phase(t)-1))*blend(t)
binp inps 0 v = 0.9 + vin(time)/2
rinp inps inp 200
binn inns 0 v = 0.9 - vin(time)/2
rinn inns inn 200

* Calibration select and comparator enable from the ph2 rise of phase 13 to that of
* phase 21, polarity from that of phase 17
* The comparator's front end takes the residue during calibration and moves it by
* about 0.4% at ss_cold, so the calibration samples are taken with it.
.param tsel={tseq+13*th+2*tedge} tpol={tseq+17*th+2*tedge} tend={tseq+21*th+2*tedge}
vsel sels 0 pwl(0 0 {tsel} 0 {tsel+tedge} {vdd} {tend} {vdd} {tend+tedge} 0)
xbufsel sels vss vss vdd vdd sel sky130_fd_sc_hd__buf_2
xbufen sels vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2
vpol pols 0 pwl(0 0 {tpol} 0 {tpol+tedge} {vdd})
xbufpol pols vss vss vdd vdd pol sky130_fd_sc_hd__buf_2

* Code 16, then 17, 18, 20, 24 and 15 from the ph2 rises of phases 23, 27, 31, 35 and
* 39, through kit buffers as the logic drives it, so each segment is measured on
* its own against code 16
.param t17={tseq+23*th+2*tedge} t18={tseq+27*th+2*tedge} t20={tseq+31*th+2*tedge}
.param t24={tseq+35*th+2*tedge} t15={tseq+39*th+2*tedge}
vc4 c4s 0 pwl(0 {vdd} {t15} {vdd} {t15+tedge} 0)
vc3 c3s 0 pwl(0 0 {t24} 0 {t24+tedge} {vdd})
vc2 c2s 0 pwl(0 0 {t20} 0 {t20+tedge} {vdd} {t24} {vdd} {t24+tedge} 0 {t15} 0 {t15+tedge} {vdd})
vc1 c1s 0 pwl(0 0 {t18} 0 {t18+tedge} {vdd} {t20} {vdd} {t20+tedge} 0 {t15} 0 {t15+tedge} {vdd})
vc0 c0s 0 pwl(0 0 {t17} 0 {t17+tedge} {vdd} {t18} {vdd} {t18+tedge} 0 {t15} 0 {t15+tedge} {vdd})
xbufc4 c4s vss vss vdd vdd c4 sky130_fd_sc_hd__buf_2
xbufc3 c3s vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
xbufc2 c2s vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xbufc1 c1s vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xbufc0 c0s vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2

* Blocks, as the top joins them
xbias vdd vss ibias vbp vbpc vbn iref vbcm vcmi wg_bias
xclk vdd vss ph1 ph2 cmp_en p1 p1e p2 p2e clkc wg_clkgen
xs1 vdd vss inp inn cal_p cal_n vcm vcmi ainp ainn p1 p1e p2 sel pol wg_sampler
xs2 vdd vss inp inn vcm vcm vcm vcmi ainp ainn p2 p2e p1 sel pol wg_sampler
xcore vdd vss ainp ainn outp outn vcm vbcm vbp vbpc vbn iref p1 p2 c4 c3 c2 c1 c0
+ dp dp dn dn vctl vctl wg_core
xcmp vdd vss outp outn cmp_p cmp_n p1 p2e clkc pol cmp_en dec wg_comparator
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1
cw_ap ainp vss 3f
cw_an ainn vss 3f
cdec dec vss 2f
cl1 outp vss 500f
cl2 outn vss 500f
.ic v(vctl)=0.66

.control
set num_threads=1
save outp outn p2e inps inns vctl
echo "model step: transient, 42 phases after 160 ns at zero"
tran 0.1n 590n
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let vid = v(inps) - v(inns)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vod vocm vid v(p2e) v(vctl)


* CPU time of this run, for the budget
shell PYTHONPATH=@ROOT@/python python3 -m wgain.cputime
.endc
.end
