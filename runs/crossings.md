# Benches at the crossings

ngspice through `signoff sim`, runs under build/records/crossings made by `make` (see mk/records.mk). Each section is one bench at one corner, as signoff printed it, followed by every figure that its post scripts printed. Every block is simulated as its schematic except wg_core, which is extracted from its layout wherever a bench holds it.

## cmp at ff_hot_low

```
cmp ff_hot_low: supply=1.62, dec_before=4.306e-05..1.62, dec_after=0.00022963..1.6198, t_clkc=2.222e-08..4.0222e-07, t_split=2.2743e-08..4.0273e-07, kick_release_mv=0.49936, kick_off_mv=0.010899, t_release=4.0381e-08, t_disconnect=4.0462e-08, preamp_out_v=1.2194, decisions=20, wrong_decisions=0, resolve_ns=0.5501, resolve_window_ns=8.3297, resolve_margin_ns=2.2265, clkc_after_ph1_ns=1.6703, release_lead_ps=81.48
cmp ff_hot_low fphase=100000000.0: supply=1.62, dec_before=4.306e-05..1.62, dec_after=0.00022959..1.6199, t_clkc=1.222e-08..2.0222e-07, t_split=1.277e-08..2.0273e-07, kick_release_mv=0.49773, kick_off_mv=0.010899, t_release=2.0381e-08, t_disconnect=2.0462e-08, preamp_out_v=1.2453, decisions=20, wrong_decisions=0, resolve_ns=0.5494, resolve_window_ns=3.3297, resolve_margin_ns=0.5605, clkc_after_ph1_ns=1.6703, release_lead_ps=81.48
row comparator_decisions, met on the schematic: 0 (at most 0) at ff_hot_low
row comparator_resolve, met on the schematic: 2.226467 ns (at least 0) at ff_hot_low
row comparator_decisions_100mhz, met on the schematic: 0 (at most 0) at ff_hot_low fphase=100000000.0
row comparator_resolve_100mhz, met on the schematic: 0.5605 ns (at least 0) at ff_hot_low fphase=100000000.0
```

## cmp at ff_rc_high

```
cmp ff_rc_high: supply=1.98, dec_before=3.5966e-07..1.98, dec_after=-2.1331e-06..1.98, t_clkc=2.1551e-08..4.0155e-07, t_split=2.1844e-08..4.0184e-07, kick_release_mv=26.473, kick_off_mv=0.0096659, t_release=4.0294e-08, t_disconnect=4.0353e-08, preamp_out_v=1.43, decisions=20, wrong_decisions=0, resolve_ns=0.29269, resolve_window_ns=8.9985, resolve_margin_ns=2.7068, clkc_after_ph1_ns=1.0015, release_lead_ps=58.84
cmp ff_rc_high fphase=100000000.0: supply=1.98, dec_before=3.5977e-07..1.98, dec_after=-2.1443e-06..1.98, t_clkc=1.1551e-08..2.0155e-07, t_split=1.1858e-08..2.0184e-07, kick_release_mv=26.471, kick_off_mv=0.0096659, t_release=2.0294e-08, t_disconnect=2.0353e-08, preamp_out_v=1.4469, decisions=20, wrong_decisions=0, resolve_ns=0.30615, resolve_window_ns=3.9985, resolve_margin_ns=1.0267, clkc_after_ph1_ns=1.0015, release_lead_ps=58.85
row comparator_decisions, met on the schematic: 0 (at most 0) at ff_rc_high
row comparator_resolve, met on the schematic: 2.706823 ns (at least 0) at ff_rc_high
row comparator_decisions_100mhz, met on the schematic: 0 (at most 0) at ff_rc_high fphase=100000000.0
row comparator_resolve_100mhz, met on the schematic: 1.026697 ns (at least 0) at ff_rc_high fphase=100000000.0
```

## cmp at ss_cold

```
cmp ss_cold: supply=1.62, dec_before=1.6182e-09..1.62, dec_after=2.9175e-07..1.62, t_clkc=2.2538e-08..4.0254e-07, t_split=2.305e-08..4.0303e-07, kick_release_mv=0.02244, kick_off_mv=0.012063, t_release=4.0497e-08, t_disconnect=4.0601e-08, preamp_out_v=1.4363, decisions=20, wrong_decisions=0, resolve_ns=0.5488, resolve_window_ns=8.0115, resolve_margin_ns=2.1217, clkc_after_ph1_ns=1.9885, release_lead_ps=104.4
cmp ss_cold fphase=100000000.0: supply=1.62, dec_before=1.5912e-09..1.62, dec_after=2.9183e-07..1.62, t_clkc=1.2538e-08..2.0254e-07, t_split=1.3115e-08..2.0305e-07, kick_release_mv=0.023936, kick_off_mv=0.012063, t_release=2.0497e-08, t_disconnect=2.0601e-08, preamp_out_v=1.4486, decisions=20, wrong_decisions=0, resolve_ns=0.5966, resolve_window_ns=3.0115, resolve_margin_ns=0.40723, clkc_after_ph1_ns=1.9885, release_lead_ps=104.4
row comparator_decisions, met on the schematic: 0 (at most 0) at ss_cold
row comparator_resolve, met on the schematic: 2.1217 ns (at least 0) at ss_cold
row comparator_decisions_100mhz, met on the schematic: 0 (at most 0) at ss_cold fphase=100000000.0
row comparator_resolve_100mhz, met on the schematic: 0.4072333 ns (at least 0) at ss_cold fphase=100000000.0
```

## cmp at ss_rc_low

```
cmp ss_rc_low: supply=1.62, dec_before=1.1352e-06..1.62, dec_after=1.1924e-06..1.62, t_clkc=2.267e-08..4.0267e-07, t_split=2.328e-08..4.0327e-07, kick_release_mv=0.025618, kick_off_mv=0.012595, t_release=4.0482e-08, t_disconnect=4.0591e-08, preamp_out_v=1.2748, decisions=20, wrong_decisions=8, resolve_ns=0.79394, resolve_window_ns=7.8799, resolve_margin_ns=1.8327, clkc_after_ph1_ns=2.1201, release_lead_ps=109.05
cmp ss_rc_low fphase=100000000.0: supply=1.62, dec_before=1.1352e-06..1.62, dec_after=1.1885e-06..1.62, t_clkc=1.267e-08..2.0267e-07, t_split=1.3322e-08..2.0327e-07, kick_release_mv=0.02936, kick_off_mv=0.012595, t_release=2.0482e-08, t_disconnect=2.0591e-08, preamp_out_v=1.2862, decisions=20, wrong_decisions=8, resolve_ns=0.79488, resolve_window_ns=2.8799, resolve_margin_ns=0.16507, clkc_after_ph1_ns=2.1201, release_lead_ps=109.04
row comparator_decisions, missed on the schematic: 8 (at most 0) at ss_rc_low
row comparator_resolve, met on the schematic: 1.83268 ns (at least 0) at ss_rc_low
row comparator_decisions_100mhz, missed on the schematic: 8 (at most 0) at ss_rc_low fphase=100000000.0
row comparator_resolve_100mhz, met on the schematic: 0.1650733 ns (at least 0) at ss_rc_low fphase=100000000.0
```

## core_dc at ff_hot_low

```
core_dc ff_hot_low: gain=2.1089, offset_mv=-4.9472e-10, gain_cm_pct=-1.2164, gain_code0=2.2641, gain_code31=1.9947, step_below_pct=0.37103, step_above_pct=0.40301, cin_ff=7.6357, vocm=0.88699, vcmi_v=1.1345, vs_v=0.45913, vd_v=1.2216, vctl_v=0.56656, iref_v=0.66904
```

## core_dc at ff_rc_high

```
core_dc ff_rc_high: gain=2.1354, offset_mv=4.4231e-09, gain_cm_pct=-0.067265, gain_code0=2.3036, gain_code31=2.0121, step_below_pct=0.39736, step_above_pct=0.42921, cin_ff=6.6136, vocm=0.90058, vcmi_v=1.2341, vs_v=0.53462, vd_v=1.4297, vctl_v=0.66256, iref_v=0.71334
```

## core_dc at ss_cold

```
core_dc ss_cold: gain=2.1007, offset_mv=-2.6681e-09, gain_cm_pct=-0.72, gain_code0=2.2721, gain_code31=1.9764, step_below_pct=0.40626, step_above_pct=0.4429, cin_ff=7.7228, vocm=0.89464, vcmi_v=1.1877, vs_v=0.43536, vd_v=0.84103, vctl_v=0.68627, iref_v=0.75115
```

## core_dc at ss_rc_low

```
core_dc ss_rc_low: gain=2.1823, offset_mv=1.652e-09, gain_cm_pct=-4.5013, gain_code0=2.3494, gain_code31=2.0617, step_below_pct=0.37931, step_above_pct=0.41565, cin_ff=7.2762, vocm=0.88119, vcmi_v=1.1458, vs_v=0.41023, vd_v=1.0131, vctl_v=0.59429, iref_v=0.7104
```

## core_startup at ff_hot_low

```
core_startup ff_hot_low: level_cm=0.86412..1.0134, level_cmi=1.1455..1.1804, vocm_final=0.88786, vcmi_final=1.1456, vocm_ready_ns=29.9, vcmi_ready_ns=49.9, vocm_peak=1.0134
```

## core_startup at ff_rc_high

```
core_startup ff_rc_high: level_cm=0.15849..1.051, level_cmi=1.2411..1.2845, vocm_final=0.90827, vcmi_final=1.2412, vocm_ready_ns=149.9, vcmi_ready_ns=49.9, vocm_peak=1.051
```

## core_startup at ss_cold

```
core_startup ss_cold: level_cm=0.00031227..1.5616, level_cmi=0.71715..1.2111, vocm_final=0.89685, vcmi_final=1.1887, vocm_ready_ns=249.9, vcmi_ready_ns=99.9, vocm_peak=1.5616
```

## core_startup at ss_rc_low

```
core_startup ss_rc_low: level_cm=0.0076135..1.4877, level_cmi=0.98527..1.1779, vocm_final=0.87966, vcmi_final=1.1478, vocm_ready_ns=209.9, vcmi_ready_ns=69.9, vocm_peak=1.4877
```

## main_record at ff_hot_low

```
main_record ff_hot_low: vin=-0.25..0.25, vprev=-0.25..0.25, sel_at=8.7052e-07, isup=-0.0015675, vsup=1.62, power_mw=2.5394, done_at=1.1106e-06, b4=0.00042775, b3=1.6208, b2=1.6207, b1=1.6206, b0=0.00023329, cal_code=14, done_ns=1110.6, done_margin_ns=29.39, pol_at=9.9052e-07, a4=-4.5653e-05, a3=1.62, a2=1.62, a1=1.62, a0=9.752e-06, t4=2.1744e-05, t3=1.62, t2=1.62, t1=1.62, t0=1.62, last_dec=4.2922e-05, code_a=14, code_b=14, gain=1.9907..1.9909 and 9 more
gain = 1.99086
gain = 1.99091
gain = 1.99088
gain = 1.99072
gain_ch1 = 1.99086
gain_ch2 = 1.99088
gain_drift_pct = 0.00823887
gain_held = 1.99103
gain_held = 1.99095
residue_err_mv = 2.10981
vocm = 0.880435
vocm = 0.897085
ready_ns = 19.3
trial_vocm_mv = -6.02453
trial_vcmi_mv = 0.82794
```

## main_record at ff_rc_high

```
main_record ff_rc_high: vin=-0.25..0.25, vprev=-0.25..0.25, sel_at=8.7045e-07, isup=-0.0016928, vsup=1.98, power_mw=3.3518, done_at=1.1105e-06, b4=1.9837, b3=0.00024614, b2=0.00013542, b1=1.9811, b0=1.9812, cal_code=19, done_ns=1110.5, done_margin_ns=29.485, pol_at=9.9045e-07, a4=1.98, a3=-4.5272e-06, a2=-3.1026e-06, a1=1.98, a0=1.98, t4=1.9801, t3=9.2375e-06, t2=6.9254e-06, t1=1.98, t0=1.98, last_dec=2.0591e-06, code_a=19, code_b=18, gain=1.9986..1.9988 and 9 more
gain = 1.99855
gain = 1.99855
gain = 1.99864
gain = 1.99884
gain_ch1 = 1.99855
gain_ch2 = 1.99864
gain_drift_pct = 0.0097451
gain_held = 1.99325
gain_held = 1.99329
residue_err_mv = 1.75647
vocm = 0.90629
vocm = 0.915814
ready_ns = 79.3
trial_vocm_mv = -2.14037
trial_vcmi_mv = 0.154628
```

## main_record at ss_cold

```
main_record ss_cold: vin=-0.25..0.25, vprev=-0.25..0.25, sel_at=8.7061e-07, isup=-0.0015724, vsup=1.62, power_mw=2.5473, done_at=1.1108e-06, b4=-6.2503e-06, b3=1.6201, b2=1.62, b1=-6.3717e-07, b0=8.9721e-07, cal_code=12, done_ns=1110.8, done_margin_ns=29.207, pol_at=9.9061e-07, a4=-1.136e-05, a3=1.62, a2=1.62, a1=1.7429e-05, a0=1.787e-05, t4=9.4052e-05, t3=1.6201, t2=1.62, t1=2.8778e-05, t0=1.6201, last_dec=1.6729e-09, code_a=12, code_b=12, gain=2.0083..2.0086 and 9 more
gain = 2.00826
gain = 2.00828
gain = 2.00847
gain = 2.00865
gain_ch1 = 2.00826
gain_ch2 = 2.00847
gain_drift_pct = 0.00891648
gain_held = 2.01034
gain_held = 2.01041
residue_err_mv = 2.23631
vocm = 0.893828
vocm = 0.90417
ready_ns = 169.3
trial_vocm_mv = -6.21539
trial_vcmi_mv = 0.420946
```

## main_record at ss_rc_low

```
main_record ss_rc_low: vin=-0.25..0.25, vprev=-0.25..0.25, sel_at=8.7058e-07, isup=-0.0016016, vsup=1.62, power_mw=2.5946, done_at=1.1107e-06, b4=-1.4702e-05, b3=1.6201, b2=1.7211e-06, b1=1.62, b0=1.62, cal_code=11, done_ns=1110.7, done_margin_ns=29.289, pol_at=9.9058e-07, a4=-8.4359e-05, a3=1.6199, a2=-1.6617e-05, a1=1.6199, a0=1.62, t4=3.5011e-05, t3=1.62, t2=1.6847e-06, t1=1.62, t0=1.62, last_dec=1.62, code_a=11, code_b=11, gain=2.0179..2.0183 and 9 more
gain = 2.01819
gain = 2.01825
gain = 2.01824
gain = 2.01792
gain_ch1 = 2.01819
gain_ch2 = 2.01824
gain_drift_pct = 0.0158895
gain_held = 2.05138
gain_held = 2.05144
residue_err_mv = 15.8693
vocm = 0.874926
vocm = 0.888867
ready_ns = 99.3
trial_vocm_mv = -9.3268
trial_vcmi_mv = 0.810374
```

## sampler_tb at ff_hot_low

```
sampler_tb ff_hot_low: c_sampler_ff=6.5906, ron_current=-8.042e-05..-7.6715e-05, ron_max=13.035, ron_min=12.435, ron_at_vcm=12.732, ron_swing=0.60044, vdd_level=1.62, ph1_rise=4.055e-08, ph1_fall=5.005e-08, ph2_rise=5.055e-08, ph2_fall=6.005e-08, p1_rise=4.0781e-08, p1_fall=5.0414e-08, p1e_rise=4.0878e-08, p1e_fall=5.0302e-08, p2_rise=5.0783e-08, p2_fall=6.0418e-08, p2e_fall=6.0291e-08, p2_fall_before=4.0422e-08, p1_edge=1.1593e-10, reset_open=5.0385e-08, signal_open=5.0514e-08, amp_close=5.096e-08, amp1_on_rise=5.096e-08, amp1_off_fall=5.0867e-08, amp1_on_fall=6.068e-08, amp1_off_rise=6.0597e-08, amp2_on_fall=5.0673e-08, amp2_off_rise=5.059e-08, amp2_on_rise=6.0954e-08 and 20 more
```

## sampler_tb at ff_rc_high

```
sampler_tb ff_rc_high: c_sampler_ff=6.1623, ron_current=-0.00017106..-0.00016759, ron_max=5.9669, ron_min=5.846, ron_at_vcm=5.9074, ron_swing=0.12092, vdd_level=1.98, ph1_rise=4.055e-08, ph1_fall=5.005e-08, ph2_rise=5.055e-08, ph2_fall=6.005e-08, p1_rise=4.0716e-08, p1_fall=5.0305e-08, p1e_rise=4.0787e-08, p1e_fall=5.0236e-08, p2_rise=5.0718e-08, p2_fall=6.0305e-08, p2e_fall=6.0225e-08, p2_fall_before=4.0305e-08, p1_edge=8.5991e-11, reset_open=5.0288e-08, signal_open=5.0374e-08, amp_close=5.0829e-08, amp1_on_rise=5.0829e-08, amp1_off_fall=5.0768e-08, amp1_on_fall=6.0447e-08, amp1_off_rise=6.0394e-08, amp2_on_fall=5.0447e-08, amp2_off_rise=5.0392e-08, amp2_on_rise=6.0827e-08 and 20 more
```

## sampler_tb at ss_cold

```
sampler_tb ss_cold: c_sampler_ff=6.9336, ron_current=-0.00011142..-0.00010671, ron_max=9.3713, ron_min=8.9747, ron_at_vcm=9.1711, ron_swing=0.39652, vdd_level=1.62, ph1_rise=4.055e-08, ph1_fall=5.005e-08, ph2_rise=5.055e-08, ph2_fall=6.005e-08, p1_rise=4.0844e-08, p1_fall=5.0529e-08, p1e_rise=4.0973e-08, p1e_fall=5.0385e-08, p2_rise=5.0847e-08, p2_fall=6.053e-08, p2e_fall=6.0375e-08, p2_fall_before=4.053e-08, p1_edge=1.5101e-10, reset_open=5.0486e-08, signal_open=5.0678e-08, amp_close=5.1079e-08, amp1_on_rise=5.1079e-08, amp1_off_fall=5.0957e-08, amp1_on_fall=6.0789e-08, amp1_off_rise=6.0684e-08, amp2_on_fall=5.0787e-08, amp2_off_rise=5.0682e-08, amp2_on_rise=6.1071e-08 and 20 more
```

## sampler_tb at ss_rc_low

```
sampler_tb ss_rc_low: c_sampler_ff=7.072, ron_current=-6.4885e-05..-6.1445e-05, ron_max=16.275, ron_min=15.412, ron_at_vcm=15.836, ron_swing=0.86277, vdd_level=1.62, ph1_rise=4.055e-08, ph1_fall=5.005e-08, ph2_rise=5.055e-08, ph2_fall=6.005e-08, p1_rise=4.0849e-08, p1_fall=5.0529e-08, p1e_rise=4.0981e-08, p1e_fall=5.0377e-08, p2_rise=5.0852e-08, p2_fall=6.0529e-08, p2e_fall=6.036e-08, p2_fall_before=4.0529e-08, p1_edge=1.4071e-10, reset_open=5.0474e-08, signal_open=5.0667e-08, amp_close=5.1074e-08, amp1_on_rise=5.1074e-08, amp1_off_fall=5.0961e-08, amp1_on_fall=6.0818e-08, amp1_off_rise=6.0711e-08, amp2_on_fall=5.0816e-08, amp2_off_rise=5.0709e-08, amp2_on_rise=6.1067e-08 and 20 more
```

20 of 20 runs printed their figures.
