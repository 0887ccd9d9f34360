model comparator: wg_comparator threshold at the residue in each polarity
.include @HEADER@
.include @NETLIST@
* One residue a period during ph2, zero from 0.5 ns after ph2 falls, as the
* other channel amplifies a zero sample during calibration. The model bench
* writes the levels, polarity 0 first, each the compare level plus an offset.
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
vpol pol_src 0 pwl(0 0 @POLARITY_START@ 0 @POLARITY_END@ {vdd})
xbufpol pol_src vss vss vdd vdd pol sky130_fd_sc_hd__buf_2
ven en_src 0 pwl(0 0 10.7n 0 10.8n {vdd})
xbufen en_src vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2

* Residue through the amplifier's output impedance, 300 ohm and 500 fF a side
vresp resp_src 0 pwl(@RESIDUE_P@)
vresn resn_src 0 pwl(@RESIDUE_N@)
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
echo "model comparator: transient, @PERIODS@ decisions"
tran 10p @STOP@
let latch = v(xcmp.lat_p) - v(xcmp.lat_n)
let vod = v(resp) - v(resn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(dec) v(clkc) latch vod


* CPU time of this run, for the budget
shell PYTHONPATH=@ROOT@/python python3 -m wgain.cputime
.endc
.end
