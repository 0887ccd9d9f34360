cmp_tb: wg_comparator decisions, decision delay and kickback on the residue
* Each period puts one residue on outp/outn during ph2 and the other channel's
* residue (the opposite vod) from 0.5 ns after ph2 falls. dec is read just
* before and after the next ph2 rise.
*
* period  pol  vod (mV)  expected dec
*  0- 2    0   -395 -405 -395       1 0 1
*  3- 6    1   +405 +395 +405 +395  1 0 1 0
*  7- 8    1   +500 -500            1 0
*     9    0      0                 1
*    10    cmp_en low

* Supply and references
vdd vdd 0 {vdd}
vss vss 0 0
vcmpp cmp_p_src 0 1.1
rcmpp cmp_p_src cmp_p 200
vcmpn cmp_n_src 0 0.7
rcmpn cmp_n_src cmp_n 200

* Phases, 50 MHz, 100 ps edges, 0.5 ns non-overlap at mid-swing
vph1 ph1_src 0 pulse(0 {vdd} 0.5n 100p 100p 9.4n 20n)
rph1 ph1_src ph1 50
vph2 ph2_src 0 pulse(0 {vdd} 10.5n 100p 100p 9.4n 20n)
rph2 ph2_src ph2 50

* Polarity and enable through kit buffers, changing just after ph2 rises
vpol pol_src 0 pwl(0 0 70.7n 0 70.8n {vdd} 190.7n {vdd} 190.8n 0)
xbufpol pol_src vss vss vdd vdd pol sky130_fd_sc_hd__buf_2
ven en_src 0 pwl(0 0 10.7n 0 10.8n {vdd} 210.7n {vdd} 210.8n 0)
xbufen en_src vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2

* Residue through the amplifier's output impedance, 300 ohm and 500 fF a side
vresp resp_src 0 pwl(0n 0.9 10.6n 0.9 10.8n 0.7025 20.5n 0.7025 20.7n 1.0975 30.6n 1.0975 30.8n 0.6975 40.5n
+ 0.6975 40.7n 1.1025 50.6n 1.1025 50.8n 0.7025 60.5n 0.7025 60.7n 1.0975 70.6n 1.0975 70.8n
+ 1.1025 80.5n 1.1025 80.7n 0.6975 90.6n 0.6975 90.8n 1.0975 100.5n 1.0975 100.7n 0.7025 110.6n
+ 0.7025 110.8n 1.1025 120.5n 1.1025 120.7n 0.6975 130.6n 0.6975 130.8n 1.0975 140.5n 1.0975
+ 140.7n 0.7025 150.6n 0.7025 150.8n 1.15 160.5n 1.15 160.7n 0.65 170.6n 0.65 170.8n 0.65 180.5n
+ 0.65 180.7n 1.15 190.6n 1.15 190.8n 0.9 200.5n 0.9 200.7n 0.9 210.6n 0.9 210.8n 1.025 220.5n
+ 1.025 220.7n 0.775)
vresn resn_src 0 pwl(0n 0.9 10.6n 0.9 10.8n 1.0975 20.5n 1.0975 20.7n 0.7025 30.6n 0.7025 30.8n 1.1025 40.5n
+ 1.1025 40.7n 0.6975 50.6n 0.6975 50.8n 1.0975 60.5n 1.0975 60.7n 0.7025 70.6n 0.7025 70.8n
+ 0.6975 80.5n 0.6975 80.7n 1.1025 90.6n 1.1025 90.8n 0.7025 100.5n 0.7025 100.7n 1.0975 110.6n
+ 1.0975 110.8n 0.6975 120.5n 0.6975 120.7n 1.1025 130.6n 1.1025 130.8n 0.7025 140.5n 0.7025
+ 140.7n 1.0975 150.6n 1.0975 150.8n 0.65 160.5n 0.65 160.7n 1.15 170.6n 1.15 170.8n 1.15 180.5n
+ 1.15 180.7n 0.65 190.6n 0.65 190.8n 0.9 200.5n 0.9 200.7n 0.9 210.6n 0.9 210.8n 0.775 220.5n
+ 0.775 220.7n 1.025)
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
save v(vdd) v(dec) v(clkc) v(ph2) v(p2e) v(resp) v(resn) v(resp_ref) v(resn_ref)
echo "cmp_tb: transient, 11 periods"
tran 10p 232n
meas tran supply find v(vdd) at=1n
let half = supply/2

* Check each decision just before and just after the next ph2 rise
compose expected values 1 0 1 1 0 1 0 1 0 1
let correct = 0
let k = 0
echo "period  expected  dec_before  dec_after"
while k < 10
  let t_rise = 10.55n + 20n*(k + 1)
  let t_before = t_rise - 0.1n
  let t_after = t_rise + 0.5n
  meas tran dec_before find v(dec) at=$&t_before
  meas tran dec_after find v(dec) at=$&t_after
  let bit_before = dec_before gt half
  let bit_after = dec_after gt half
  let want = expected[k]
  if (bit_before eq want) & (bit_after eq want)
    let correct = correct + 1
  end
  echo "$&k  $&want  $&bit_before  $&bit_after"
  let k = k + 1
end

* Time dec after clkc in period 1, where it falls
meas tran t_clkc when v(clkc)=$&half rise=1 from=40n to=50n
meas tran t_dec when v(dec)=$&half fall=1 from=40n to=50n
let dec_delay_ps = (t_dec - t_clkc)/1p

* Kickback on the residue against its replica, period 1
let kick = abs((v(resp) - v(resp_ref)) - (v(resn) - v(resn_ref)))/1m
let kick_cm = abs((v(resp) - v(resp_ref)) + (v(resn) - v(resn_ref)))/2m
meas tran t_connect when v(p2e)=$&half rise=1 from=25n to=35n
meas tran t_sample when v(p2e)=$&half fall=1 from=35n to=45n
let t_connect_end = t_connect + 1n
let t_sample_end = t_sample + 0.15n
meas tran kick_connect_mv max kick from=$&t_connect to=$&t_connect_end
meas tran kick_cm_connect_mv max kick_cm from=$&t_connect to=$&t_connect_end
meas tran kick_sample_mv max kick from=$&t_sample to=$&t_sample_end
meas tran kick_fire_mv max kick from=$&t_clkc to=50n
meas tran kick_off_mv max kick from=222n to=232n

let decisions_correct = correct
print decisions_correct dec_delay_ps kick_connect_mv kick_cm_connect_mv kick_sample_mv kick_fire_mv kick_off_mv
.endc
.end
