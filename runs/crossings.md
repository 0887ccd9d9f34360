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
core_dc ff_hot_low: gain=2.2025, offset_mv=9.1793e-10, gain_cm_pct=-8.5582, gain_code0=2.3347, gain_code31=2.1045, step_below_pct=0.30353, step_above_pct=0.32983, cin_ff=7.5192, vocm=0.88278, vcmi_v=1.0455, vs_v=0.37097, vd_v=1.2149, vctl_v=0.56239, iref_v=0.68087
```

## core_dc at ff_rc_high

```
core_dc ff_rc_high: gain=2.0777, offset_mv=8.0802e-10, gain_cm_pct=-0.067852, gain_code0=2.2282, gain_code31=1.9659, step_below_pct=0.3677, step_above_pct=0.39831, cin_ff=6.5996, vocm=0.90512, vcmi_v=1.2379, vs_v=0.53835, vd_v=1.4286, vctl_v=0.66706, iref_v=0.71458
```

## core_dc at ss_cold

```
core_dc ss_cold: gain=2.0484, offset_mv=-4.2476e-09, gain_cm_pct=-0.75225, gain_code0=2.2038, gain_code31=1.9343, step_below_pct=0.38019, step_above_pct=0.41516, cin_ff=7.8824, vocm=0.90025, vcmi_v=1.2009, vs_v=0.44833, vd_v=0.84005, vctl_v=0.69184, iref_v=0.75194
```

## core_dc at ss_rc_low

```
core_dc ss_rc_low: gain=2.4604, offset_mv=1.3234e-10, gain_cm_pct=-16.169, gain_code0=2.6066, gain_code31=2.3513, step_below_pct=0.29889, step_above_pct=0.32727, cin_ff=7.1929, vocm=0.87741, vcmi_v=1.0719, vs_v=0.33729, vd_v=1.0078, vctl_v=0.59053, iref_v=0.72143
```

## core_startup at ff_hot_low

```
core_startup ff_hot_low: level_cm=0.85269..1.0531, level_cmi=1.0549..1.1079, vocm_final=0.88269, vcmi_final=1.0549, vocm_ready_ns=119.9, vcmi_ready_ns=39.9, vocm_peak=1.0531
```

## core_startup at ff_rc_high

```
core_startup ff_rc_high: level_cm=0.074741..1.0532, level_cmi=1.245..1.2912, vocm_final=0.91413, vcmi_final=1.245, vocm_ready_ns=149.9, vcmi_ready_ns=39.9, vocm_peak=1.0532
```

## core_startup at ss_cold

```
core_startup ss_cold: level_cm=0.00032064..1.5619, level_cmi=0.70758..1.2198, vocm_final=0.90388, vcmi_final=1.2019, vocm_ready_ns=249.9, vcmi_ready_ns=89.9, vocm_peak=1.5619
```

## core_startup at ss_rc_low

```
core_startup ss_rc_low: level_cm=0.0079163..1.4722, level_cmi=0.98182..1.1073, vocm_final=0.87571, vcmi_final=1.0737, vocm_ready_ns=219.9, vcmi_ready_ns=59.9, vocm_peak=1.4722
```

## main_record at ff_hot_low

```
main_record ff_hot_low: vin=-0.25..0.25, vprev=-0.25..0.25, sel_at=8.7052e-07, isup=-0.0016122, vsup=1.62, power_mw=2.6118, done_at=1.1106e-06, b4=1.6211, b3=0.00025961, b2=0.00011233, b1=1.6204, b0=0.00014567, cal_code=18, done_ns=1110.6, done_margin_ns=29.389, pol_at=9.9052e-07, a4=1.6198, a3=-3.0771e-05, a2=-2.3333e-05, a1=1.62, a0=7.8233e-06, t4=1.62, t3=-8.9494e-06, t2=-1.0049e-05, t1=1.62, t0=1.62, last_dec=4.3298e-05, code_a=18, code_b=18, gain=2.004..2.0052 and 8 more
gain = 2.0049
gain = 2.00524
gain = 2.00503
gain = 2.004
gain_ch1 = 2.0049
gain_ch2 = 2.00503
gain_drift_pct = 0.0514017
residue_err_mv = 20.7196
vocm = 0.851719
vocm = 0.90783
ready_ns = 729.3
trial_vocm_mv = -7.95102
trial_vcmi_mv = 0.860281
```

## main_record at ff_rc_high

```
main_record ff_rc_high: vin=-0.25..0.25, vprev=-0.25..0.25, sel_at=8.7046e-07, isup=-0.0017002, vsup=1.98, power_mw=3.3663, done_at=1.1105e-06, b4=1.9833, b3=0.00024515, b2=0.00010153, b1=1.981, b0=0.00013558, cal_code=18, done_ns=1110.5, done_margin_ns=29.485, pol_at=9.9046e-07, a4=1.98, a3=-6.232e-06, a2=-4.5242e-06, a1=1.98, a0=4.2178e-06, t4=1.9801, t3=8.737e-06, t2=7.9682e-06, t1=1.0953e-05, t0=1.9801, last_dec=1.98, code_a=18, code_b=17, gain=1.9978..1.9984 and 8 more
gain = 1.99782
gain = 1.99783
gain = 1.9979
gain = 1.99836
gain_ch1 = 1.99782
gain_ch2 = 1.9979
gain_drift_pct = 0.0233148
residue_err_mv = 7.99763
vocm = 0.912214
vocm = 0.923035
ready_ns = 79.3
trial_vocm_mv = -1.21844
trial_vcmi_mv = 0.159727
```

## main_record at ss_cold

```
main_record ss_cold: vin=-0.25..0.25, vprev=-0.25..0.25, sel_at=8.7061e-07, isup=-0.0015774, vsup=1.62, power_mw=2.5553, done_at=1.1108e-06, b4=-6.54e-05, b3=1.6199, b2=-2.1743e-05, b1=1.6199, b0=1.62, cal_code=11, done_ns=1110.8, done_margin_ns=29.205, pol_at=9.9062e-07, a4=2.6816e-06, a3=1.62, a2=-6.724e-07, a1=1.62, a0=1.62, t4=5.462e-05, t3=1.6201, t2=1.1539e-05, t1=1.6201, t0=1.62, last_dec=1.62, code_a=11, code_b=11, gain=2.0115..2.0122 and 8 more
gain = 2.01154
gain = 2.01154
gain = 2.01176
gain = 2.01222
gain_ch1 = 2.01154
gain_ch2 = 2.01176
gain_drift_pct = 0.0225958
residue_err_mv = 10.465
vocm = 0.900359
vocm = 0.913407
ready_ns = 169.3
trial_vocm_mv = -5.97229
trial_vcmi_mv = 0.43228
```

## main_record at ss_rc_low

```
main_record ss_rc_low: the post of bench main_record exited with 1: startup: error: the output common mode never settles inside 0.9 V +-50 mV; see build/records/crossings/main_record@ss_rc_low/spec/main_record/ss_rc_low/post.log
gain = 2.02376
gain = 2.02499
gain = 2.02365
gain = 2.02534
gain_ch1 = 2.02376
gain_ch2 = 2.02365
gain_drift_pct = 0.0832298
residue_err_mv = 47.2558
vocm = 0.817492
vocm = 0.898862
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
