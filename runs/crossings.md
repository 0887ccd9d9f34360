# Benches at the crossings

ngspice through `signoff sim`, runs under build/records/crossings made by `make crossings`. Each section is one bench at one corner, as signoff printed it, followed by every figure that its post scripts printed. Every block is simulated as its schematic except wg_core, which is extracted from its layout wherever a bench holds it.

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
core_dc ff_hot_low: gain=2.1964, offset_mv=7.9936e-10, gain_cm_pct=-8.3164, gain_code0=2.3296, gain_code31=2.0974, step_below_pct=0.30719, step_above_pct=0.33352, cin_ff=7.518, vocm=0.87317, vcmi_v=1.0455, vs_v=0.37103, vd_v=1.2166, vctl_v=0.55285, iref_v=0.67981
```

## core_dc at ff_rc_high

```
core_dc ff_rc_high: gain=2.0777, offset_mv=-7.0344e-10, gain_cm_pct=-0.067205, gain_code0=2.2282, gain_code31=1.9659, step_below_pct=0.36789, step_above_pct=0.39818, cin_ff=6.5973, vocm=0.89988, vcmi_v=1.2379, vs_v=0.53836, vd_v=1.4292, vctl_v=0.66187, iref_v=0.71424
```

## core_dc at ss_cold

```
core_dc ss_cold: gain=2.0485, offset_mv=1.137e-09, gain_cm_pct=-0.74271, gain_code0=2.2039, gain_code31=1.9344, step_below_pct=0.38008, step_above_pct=0.41539, cin_ff=7.8684, vocm=0.89423, vcmi_v=1.2009, vs_v=0.44834, vd_v=0.84082, vctl_v=0.68587, iref_v=0.75156
```

## core_dc at ss_rc_low

```
core_dc ss_rc_low: gain=2.4487, offset_mv=1.08e-09, gain_cm_pct=-15.789, gain_code0=2.5968, gain_code31=2.3373, step_below_pct=0.30534, step_above_pct=0.33449, cin_ff=7.1781, vocm=0.86658, vcmi_v=1.0719, vs_v=0.33731, vd_v=1.0096, vctl_v=0.57979, iref_v=0.72019
```

## core_startup at ff_hot_low

```
core_startup ff_hot_low: level_cm=0.84274..0.97461, level_cmi=1.0549..1.1104, vocm_final=0.86948, vcmi_final=1.0549, vocm_ready_ns=129.9, vcmi_ready_ns=49.9, vocm_peak=0.97461
```

## core_startup at ff_rc_high

```
core_startup ff_rc_high: level_cm=0.052653..1.0584, level_cmi=1.245..1.2891, vocm_final=0.907, vcmi_final=1.245, vocm_ready_ns=149.9, vcmi_ready_ns=39.9, vocm_peak=1.0584
```

## core_startup at ss_cold

```
core_startup ss_cold: level_cm=0.00032156..1.5594, level_cmi=0.71968..1.2198, vocm_final=0.89595, vcmi_final=1.2019, vocm_ready_ns=249.9, vcmi_ready_ns=89.9, vocm_peak=1.5594
```

## core_startup at ss_rc_low

```
core_startup ss_rc_low: level_cm=0.0082369..1.4349, level_cmi=0.98526..1.1082, vocm_final=0.86098, vcmi_final=1.0737, vocm_ready_ns=219.9, vcmi_ready_ns=59.9, vocm_peak=1.4349
```

## main_record at ff_hot_low

```
main_record ff_hot_low: vin=-0.25..0.25, vprev=-0.25..0.25, sel_at=8.7052e-07, isup=-0.0016041, vsup=1.62, power_mw=2.5986, done_at=1.1106e-06, b4=1.6211, b3=0.00026091, b2=0.00011328, b1=1.6204, b0=0.00014613, cal_code=18, done_ns=1110.6, done_margin_ns=29.39, pol_at=9.9052e-07, a4=1.6198, a3=-3.0316e-05, a2=-2.2968e-05, a1=1.62, a0=7.6691e-06, t4=1.62, t3=-8.8112e-06, t2=-9.9672e-06, t1=1.62, t0=1.62, last_dec=4.3109e-05, code_a=18, code_b=18, gain=1.9988..2 and 8 more
gain = 1.99971
gain = 2.00003
gain = 1.99985
gain = 1.99883
gain_ch1 = 1.99971
gain_ch2 = 1.99985
gain_drift_pct = 0.0512746
residue_err_mv = 21.3686
vocm = 0.838647
vocm = 0.89505
ready_ns = 1309.3
trial_vocm_mv = -7.51748
trial_vcmi_mv = 0.858179
```

## main_record at ff_rc_high

```
main_record ff_rc_high: vin=-0.25..0.25, vprev=-0.25..0.25, sel_at=8.7046e-07, isup=-0.0016943, vsup=1.98, power_mw=3.3548, done_at=1.1105e-06, b4=1.9833, b3=0.00023571, b2=9.812e-05, b1=0.00018401, b0=1.9807, cal_code=17, done_ns=1110.5, done_margin_ns=29.483, pol_at=9.9046e-07, a4=1.98, a3=-3.7743e-06, a2=-2.736e-06, a1=1.4634e-06, a0=1.98, t4=1.9801, t3=8.4755e-06, t2=7.6708e-06, t1=1.1951e-05, t0=1.9801, last_dec=1.98, code_a=17, code_b=17, gain=2.006..2.0066 and 8 more
gain = 2.00597
gain = 2.00597
gain = 2.00607
gain = 2.00657
gain_ch1 = 2.00597
gain_ch2 = 2.00607
gain_drift_pct = 0.0246698
residue_err_mv = 8.66599
vocm = 0.90613
vocm = 0.914975
ready_ns = 79.3
trial_vocm_mv = -1.4575
trial_vcmi_mv = 0.158655
```

## main_record at ss_cold

```
main_record ss_cold: vin=-0.25..0.25, vprev=-0.25..0.25, sel_at=8.7062e-07, isup=-0.0015721, vsup=1.62, power_mw=2.5468, done_at=1.1108e-06, b4=-6.4406e-05, b3=1.6199, b2=-2.163e-05, b1=1.62, b0=1.62, cal_code=11, done_ns=1110.8, done_margin_ns=29.201, pol_at=9.9061e-07, a4=3.3785e-06, a3=1.62, a2=-6.3256e-07, a1=1.62, a0=1.62, t4=5.3186e-05, t3=1.6201, t2=1.1168e-05, t1=1.6201, t0=1.62, last_dec=1.62, code_a=11, code_b=11, gain=2.0119..2.0126 and 8 more
gain = 2.0119
gain = 2.0119
gain = 2.0121
gain = 2.01255
gain_ch1 = 2.0119
gain_ch2 = 2.0121
gain_drift_pct = 0.022427
residue_err_mv = 10.495
vocm = 0.893439
vocm = 0.904095
ready_ns = 169.3
trial_vocm_mv = -5.68269
trial_vcmi_mv = 0.435542
```

## main_record at ss_rc_low

```
main_record ss_rc_low: the post of bench main_record exited with 1: startup: error: the output common mode never settles inside 0.9 V +-50 mV; see build/records/crossings/main_record@ss_rc_low/spec/main_record/ss_rc_low/post.log
gain = 2.02604
gain = 2.02715
gain = 2.02611
gain = 2.0277
gain_ch1 = 2.02604
gain_ch2 = 2.02611
gain_drift_pct = 0.0783185
residue_err_mv = 45.4448
vocm = 0.802738
vocm = 0.883779
```

## sampler_tb at ff_hot_low

```
sampler_tb ff_hot_low: c_sampler_ff=4.2578, ron_current=-8.0372e-05..-7.6698e-05, ron_max=13.038, ron_min=12.442, ron_at_vcm=12.742, ron_swing=0.59613, vdd_level=1.62, ph1_rise=4.055e-08, ph1_fall=5.005e-08, ph2_rise=5.055e-08, ph2_fall=6.005e-08, p1_rise=4.0779e-08, p1_fall=5.0414e-08, p1e_rise=4.0877e-08, p1e_fall=5.0302e-08, p2_rise=5.0783e-08, p2_fall=6.0413e-08, p2e_fall=6.0286e-08, p2_fall_before=4.0414e-08, p1_edge=1.1236e-10, reset_open=5.0379e-08, signal_open=5.0514e-08, amp_close=5.0959e-08, amp1_on_rise=5.0959e-08, amp1_off_fall=5.0866e-08, amp1_on_fall=6.0672e-08, amp1_off_rise=6.059e-08, amp2_on_fall=5.0671e-08, amp2_off_rise=5.0589e-08, amp2_on_rise=6.0953e-08 and 20 more
```

## sampler_tb at ff_rc_high

```
sampler_tb ff_rc_high: c_sampler_ff=4.0531, ron_current=-0.00017107..-0.00016759, ron_max=5.9671, ron_min=5.8456, ron_at_vcm=5.9074, ron_swing=0.12145, vdd_level=1.98, ph1_rise=4.055e-08, ph1_fall=5.005e-08, ph2_rise=5.055e-08, ph2_fall=6.005e-08, p1_rise=4.0716e-08, p1_fall=5.0305e-08, p1e_rise=4.0787e-08, p1e_fall=5.0236e-08, p2_rise=5.0718e-08, p2_fall=6.0305e-08, p2e_fall=6.0225e-08, p2_fall_before=4.0305e-08, p1_edge=8.6009e-11, reset_open=5.0287e-08, signal_open=5.0374e-08, amp_close=5.0828e-08, amp1_on_rise=5.0828e-08, amp1_off_fall=5.0768e-08, amp1_on_fall=6.0447e-08, amp1_off_rise=6.0393e-08, amp2_on_fall=5.0446e-08, amp2_off_rise=5.0391e-08, amp2_on_rise=6.0826e-08 and 20 more
```

## sampler_tb at ss_cold

```
sampler_tb ss_cold: c_sampler_ff=4.5664, ron_current=-0.00011142..-0.00010671, ron_max=9.3712, ron_min=8.975, ron_at_vcm=9.1712, ron_swing=0.39627, vdd_level=1.62, ph1_rise=4.055e-08, ph1_fall=5.005e-08, ph2_rise=5.055e-08, ph2_fall=6.005e-08, p1_rise=4.0844e-08, p1_fall=5.0529e-08, p1e_rise=4.0973e-08, p1e_fall=5.0385e-08, p2_rise=5.0847e-08, p2_fall=6.053e-08, p2e_fall=6.0375e-08, p2_fall_before=4.053e-08, p1_edge=1.5088e-10, reset_open=5.0486e-08, signal_open=5.0678e-08, amp_close=5.1078e-08, amp1_on_rise=5.1078e-08, amp1_off_fall=5.0957e-08, amp1_on_fall=6.0787e-08, amp1_off_rise=6.0683e-08, amp2_on_fall=5.0785e-08, amp2_off_rise=5.0681e-08, amp2_on_rise=6.1071e-08 and 20 more
```

## sampler_tb at ss_rc_low

```
sampler_tb ss_rc_low: c_sampler_ff=4.5786, ron_current=-6.4883e-05..-6.1478e-05, ron_max=16.266, ron_min=15.412, ron_at_vcm=15.837, ron_swing=0.85367, vdd_level=1.62, ph1_rise=4.055e-08, ph1_fall=5.005e-08, ph2_rise=5.055e-08, ph2_fall=6.005e-08, p1_rise=4.0849e-08, p1_fall=5.0529e-08, p1e_rise=4.0982e-08, p1e_fall=5.0377e-08, p2_rise=5.0852e-08, p2_fall=6.0529e-08, p2e_fall=6.036e-08, p2_fall_before=4.0529e-08, p1_edge=1.4051e-10, reset_open=5.0465e-08, signal_open=5.0667e-08, amp_close=5.1073e-08, amp1_on_rise=5.1073e-08, amp1_off_fall=5.096e-08, amp1_on_fall=6.0816e-08, amp1_off_rise=6.0709e-08, amp2_on_fall=5.0813e-08, amp2_off_rise=5.0707e-08, amp2_on_rise=6.1066e-08 and 20 more
```

20 of 20 runs printed their figures.
