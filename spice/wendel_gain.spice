* wendel-gain top
.subckt wendel_gain vdd vss inp inn vcm cal_p cal_n cmp_p cmp_n ibias ph1 ph2
+ start reset outp outn code4 code3 code2 code1 code0 done

* Bias and phases
xbias vdd vss ibias vbp vbpc vbn iref vbcm vcmi wg_bias
xclk vdd vss ph1 ph2 cmp_en p1 p1e p2 p2e clkc wg_clkgen

* Channel 1 samples in ph1, channel 2 in ph2
* Channel 2 takes vcm on its calibration pins, so it samples zero while sel is
* high. The comparator reads channel 1, so each calibration sample follows a
* zero sample on ainp/ainn and the calibrated gain includes the charge-sharing loss.
xs1 vdd vss inp inn cal_p cal_n vcm vcmi ainp ainn p1 p1e p2 sel pol wg_sampler
xs2 vdd vss inp inn vcm vcm vcm vcmi ainp ainn p2 p2e p1 sel pol wg_sampler

* Amplifier, loop-break pairs joined
xcore vdd vss ainp ainn outp outn vcm vbcm vbp vbpc vbn iref p1 p2
+ code4 code3 code2 code1 code0 dp dp dn dn vctl vctl wg_core

* Comparator and calibration logic
xcmp vdd vss outp outn cmp_p cmp_n p1 p2e clkc pol cmp_en dec wg_comparator
xlogic vdd vss ph2 reset start dec code4 code3 code2 code1 code0 done sel pol cmp_en
+ wg_logic

* vcm decoupling, on-chip
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1

* Estimated wire loads of the shared amplifier inputs
cw_ap ainp vss 3f
cw_an ainn vss 3f
.ends wendel_gain
