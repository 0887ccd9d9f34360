cmp_cm: wg_comparator threshold against residue common mode
* Each run starts in ph2 with the residue on the far plates, samples it at the
* fall of p2e, compares it with the compare level in ph1 and reads dec after
* the next ph2 rise. The threshold is bisected over 10 runs from 4 mV either
* side of the compare level, for each polarity and residue common mode.

* Supply and references
vdd vdd 0 {vdd}
vss vss 0 0
vcmpp cmp_p_src 0 1.1
rcmpp cmp_p_src cmp_p 200
vcmpn cmp_n_src 0 0.7
rcmpn cmp_n_src cmp_n 200

* Phases, 50 MHz, 0.5 ns non-overlap at mid-swing, ph2 high at t = 0
vph1 ph1_src 0 pulse(0 {vdd} 10n 100p 100p 9.4n 20n)
rph1 ph1_src ph1 50
vph2 ph2_src 0 pulse({vdd} 0 9.5n 100p 100p 10.4n 20n)
rph2 ph2_src ph2 50

* Controls through kit buffers, held for each run
vpol pol_src 0 dc 0
xbufpol pol_src vss vss vdd vdd pol sky130_fd_sc_hd__buf_2
ven en_src 0 dc {vdd}
xbufen en_src vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2

* Residue through the amplifier's output impedance, set before each run
vresp resp_src 0 dc 0.7
vresn resn_src 0 dc 1.1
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
save v(dec) v(vdd)
compose cm_list values 0.85 0.875 0.9 0.925 0.95
compose pol_list values 0 1
compose vref_list values (-0.4) 0.4
let iterations = 10
let threshold = vector(10)
let failures = 0
let j = 0
while j < 2
  let pol_level = 1.62*pol_list[j]
  alter vpol dc = $&pol_level
  let i = 0
  while i < 5
    let cm = cm_list[i]
    let low = vref_list[j] - 4m
    let high = vref_list[j] + 4m

    * Confirm the bracket before bisecting
    let bracket_ok = 1
    let ends = 0
    while ends < 2
      let vod = low
      if ends eq 1
        let vod = high
      end
      let level_p = cm + vod/2
      let level_n = cm - vod/2
      alter vresp dc = $&level_p
      alter vresn dc = $&level_n
      tran 20p 20.7n
      meas tran supply find v(vdd) at=1n
      meas tran dec_level find v(dec) at=20.6n
      let bit = dec_level gt supply/2
      if bit ne ends
        let bracket_ok = 0
      end
      destroy all
      let ends = ends + 1
    end

    * Bisect
    let n = 0
    while n < iterations
      let vod = (low + high)/2
      let level_p = cm + vod/2
      let level_n = cm - vod/2
      alter vresp dc = $&level_p
      alter vresn dc = $&level_n
      tran 20p 20.7n
      meas tran supply find v(vdd) at=1n
      meas tran dec_level find v(dec) at=20.6n
      if dec_level gt supply/2
        let high = vod
      else
        let low = vod
      end
      destroy all
      let n = n + 1
    end
    let index = 5*j + i
    let threshold[index] = (low + high)/2
    let offset_mv = (threshold[index] - vref_list[j])/1m
    let pol_now = pol_list[j]
    if bracket_ok eq 1
      echo "pol $&pol_now  residue cm $&cm V  threshold less the compare level $&offset_mv mV"
    else
      echo "pol $&pol_now  residue cm $&cm V  no decision change within 4 mV: FAILED"
      let failures = failures + 1
    end
    let i = i + 1
  end
  let j = j + 1
end

* Report the shift over common mode and the offset common to both polarities
let shift_pol0_mv = (vecmax(threshold[0,4]) - vecmin(threshold[0,4]))/1m
let shift_pol1_mv = (vecmax(threshold[5,9]) - vecmin(threshold[5,9]))/1m
let magnitude_mv = (threshold[7] - threshold[2])/2m
let offset_mv = (threshold[7] + threshold[2])/2m
let bracket_failures = failures
print shift_pol0_mv shift_pol1_mv magnitude_mv offset_mv bracket_failures
.endc
.end
