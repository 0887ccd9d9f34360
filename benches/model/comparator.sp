model comparator: wg_comparator threshold at the residue in each polarity
.include @HEADER@
.include @NETLIST@
* Eight periods, each with one residue during ph2 and zero from 0.5 ns after
* ph2 falls, as the other channel amplifies a zero sample during calibration:
*   period  pol  vod (mV)
*   0-3     0    -401.5 -400.5 -399.5 -398.5
*   4-7     1    +398.5 +399.5 +400.5 +401.5
* The comparator samples at the fall of p2e, fires during ph1, and dec is read
* just before the next rise of ph2.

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
vpol pol_src 0 pwl(0 0 90.7n 0 90.8n {vdd})
xbufpol pol_src vss vss vdd vdd pol sky130_fd_sc_hd__buf_2
ven en_src 0 pwl(0 0 10.7n 0 10.8n {vdd})
xbufen en_src vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2

* Residue through the amplifier's output impedance, 300 ohm and 500 fF a side
vresp resp_src 0 pwl(
+ 0 0.9 10.6n 0.90000 10.8n 0.69925 21.0n 0.69925 21.2n 0.90000 30.6n 0.90000
+ 30.8n 0.69975 41.0n 0.69975 41.2n 0.90000 50.6n 0.90000 50.8n 0.70025 61.0n 0.70025
+ 61.2n 0.90000 70.6n 0.90000 70.8n 0.70075 81.0n 0.70075 81.2n 0.90000 90.6n 0.90000
+ 90.8n 1.09925 101.0n 1.09925 101.2n 0.90000 110.6n 0.90000 110.8n 1.09975
+ 121.0n 1.09975 121.2n 0.90000 130.6n 0.90000 130.8n 1.10025 141.0n 1.10025
+ 141.2n 0.90000 150.6n 0.90000 150.8n 1.10075 161.0n 1.10075 161.2n 0.90000)
vresn resn_src 0 pwl(
+ 0 0.9 10.6n 0.90000 10.8n 1.10075 21.0n 1.10075 21.2n 0.90000 30.6n 0.90000
+ 30.8n 1.10025 41.0n 1.10025 41.2n 0.90000 50.6n 0.90000 50.8n 1.09975 61.0n 1.09975
+ 61.2n 0.90000 70.6n 0.90000 70.8n 1.09925 81.0n 1.09925 81.2n 0.90000 90.6n 0.90000
+ 90.8n 0.70075 101.0n 0.70075 101.2n 0.90000 110.6n 0.90000 110.8n 0.70025
+ 121.0n 0.70025 121.2n 0.90000 130.6n 0.90000 130.8n 0.69975 141.0n 0.69975
+ 141.2n 0.90000 150.6n 0.90000 150.8n 0.69925 161.0n 0.69925 161.2n 0.90000)
rresp resp_src resp 300
rresn resn_src resn 300
cresp resp vss 500f
cresn resn vss 500f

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
set num_threads=1
save v(dec) v(clkc) v(xcmp.lat_p) v(xcmp.lat_n) v(resp) v(resn)
echo "model comparator: transient, 8 decisions"
tran 10p 171n
let latch = v(xcmp.lat_p) - v(xcmp.lat_n)
let vod = v(resp) - v(resn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(dec) v(clkc) latch vod


* CPU time of this run, for the budget
shell PYTHONPATH=@ROOT@/python python3 -m wgain.cputime
.endc
.end
