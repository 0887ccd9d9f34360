# Block benches at the crossings

ngspice through `signoff sim`, runs under build/records/crossings made by `make crossings`. Each section is one block bench at one corner, as signoff printed it. Every block is simulated as its schematic except wg_core, which is extracted from its layout wherever a bench holds it.

## cmp at ff_hot_low

```
cmp ff_hot_low: supply=1.62, dec_before=4.306e-05..1.62, dec_after=0.00016817..1.6203, t_clkc=2.4344e-08..4.0434e-07, t_split=2.4913e-08..4.0486e-07, kick_release_mv=0.78847, kick_off_mv=0.010899, t_release=4.0348e-08, t_disconnect=4.043e-08, preamp_out_v=1.1921, decisions=20, wrong_decisions=0, resolve_ns=0.56926, resolve_window_ns=6.2058, resolve_margin_ns=1.4993, release_lead_ps=81.48
row comparator_decisions, met on the schematic: 0 (at most 0) at ff_hot_low
row comparator_resolve, met on the schematic: 1.49933 ns (at least 0) at ff_hot_low
```

## cmp at ff_rc_high

```
cmp ff_rc_high: supply=1.98, dec_before=5.9633e-08..1.98, dec_after=-8.3809e-07..1.98, t_clkc=2.2698e-08..4.027e-07, t_split=2.3011e-08..4.0298e-07, kick_release_mv=26.647, kick_off_mv=0.0096659, t_release=4.0271e-08, t_disconnect=4.033e-08, preamp_out_v=1.4076, decisions=20, wrong_decisions=0, resolve_ns=0.31247, resolve_window_ns=7.8517, resolve_margin_ns=2.3048, release_lead_ps=59.29
row comparator_decisions, met on the schematic: 0 (at most 0) at ff_rc_high
row comparator_resolve, met on the schematic: 2.30477 ns (at least 0) at ff_rc_high
```

## cmp at ss_cold

```
cmp ss_cold: supply=1.62, dec_before=1.5336e-09..1.62, dec_after=1.6154e-07..1.62, t_clkc=2.4876e-08..4.0488e-07, t_split=2.5413e-08..4.0538e-07, kick_release_mv=0.33229, kick_off_mv=0.012063, t_release=4.0452e-08, t_disconnect=4.0557e-08, preamp_out_v=1.4309, decisions=20, wrong_decisions=0, resolve_ns=0.5581, resolve_window_ns=5.6744, resolve_margin_ns=1.3334, release_lead_ps=104.6
row comparator_decisions, met on the schematic: 0 (at most 0) at ss_cold
row comparator_resolve, met on the schematic: 1.333363 ns (at least 0) at ss_cold
```

## cmp at ss_rc_low

```
cmp ss_rc_low: supply=1.62, dec_before=1.1347e-06..1.62, dec_after=1.2193e-06..1.62, t_clkc=2.5201e-08..4.052e-07, t_split=2.589e-08..4.0582e-07, kick_release_mv=0.24338, kick_off_mv=0.012595, t_release=4.0441e-08, t_disconnect=4.055e-08, preamp_out_v=1.2504, decisions=20, wrong_decisions=0, resolve_ns=0.6889, resolve_window_ns=5.3492, resolve_margin_ns=1.0942, release_lead_ps=109.37
row comparator_decisions, met on the schematic: 0 (at most 0) at ss_rc_low
row comparator_resolve, met on the schematic: 1.094167 ns (at least 0) at ss_rc_low
```

## core_dc at ff_hot_low

```
core_dc ff_hot_low: gain=2.0803, offset_mv=4.9105e-10, gain_cm_pct=-0.9856, gain_code0=2.2416, gain_code31=1.964, step_below_pct=0.41673, step_above_pct=0.41776, cin_ff=7.2661, vocm=0.89048, vcmi_v=1.0455, vs_v=0.45239, vd_v=1.2193, vctl_v=0.57003, iref_v=0.66577
```

## core_dc at ff_rc_high

```
core_dc ff_rc_high: gain=2.0878, offset_mv=2.4833e-09, gain_cm_pct=-0.036614, gain_code0=2.2582, gain_code31=1.965, step_below_pct=0.44008, step_above_pct=0.43848, cin_ff=6.5712, vocm=0.90935, vcmi_v=1.2379, vs_v=0.59999, vd_v=1.4306, vctl_v=0.67126, iref_v=0.70007
```

## core_dc at ss_cold

```
core_dc ss_cold: gain=2.0599, offset_mv=3.298e-09, gain_cm_pct=-0.60815, gain_code0=2.2362, gain_code31=1.9344, step_below_pct=0.45448, step_above_pct=0.45811, cin_ff=7.8693, vocm=0.90416, vcmi_v=1.2009, vs_v=0.51165, vd_v=0.84206, vctl_v=0.69572, iref_v=0.73988
```

## core_dc at ss_rc_low

```
core_dc ss_rc_low: gain=2.1121, offset_mv=7.0344e-10, gain_cm_pct=-2.3659, gain_code0=2.284, gain_code31=1.9907, step_below_pct=0.42924, step_above_pct=0.43426, cin_ff=6.8863, vocm=0.88748, vcmi_v=1.0719, vs_v=0.42345, vd_v=1.0119, vctl_v=0.60052, iref_v=0.70521
```

## core_startup at ff_hot_low

```
core_startup ff_hot_low: level_cm=0.78982..0.89503, level_cmi=1.0542..1.0576, vocm_final=0.89499, vcmi_final=1.0542, vocm_ready_ns=139.9, vcmi_ready_ns=19.9, vocm_peak=0.89503
```

## core_startup at ff_rc_high

```
core_startup ff_rc_high: level_cm=0.526..0.95598, level_cmi=1.2432..1.2469, vocm_final=0.9214, vcmi_final=1.2449, vocm_ready_ns=49.9, vcmi_ready_ns=19.9, vocm_peak=0.95598
```

## core_startup at ss_cold

```
core_startup ss_cold: level_cm=-0.00058286..1.5488, level_cmi=0.73914..1.2053, vocm_final=0.91132, vcmi_final=1.2045, vocm_ready_ns=239.9, vcmi_ready_ns=69.9, vocm_peak=1.5488
```

## core_startup at ss_rc_low

```
core_startup ss_rc_low: level_cm=0.88906..1.1795, level_cmi=1.0752..1.0778, vocm_final=0.88907, vcmi_final=1.077, vocm_ready_ns=199.9, vcmi_ready_ns=19.9, vocm_peak=1.1795
```

## sampler_tb at ff_hot_low

```
sampler_tb ff_hot_low: c_sampler_ff=4.2578, ron_current=-8.0446e-05..-7.6779e-05, ron_max=13.024, ron_min=12.431, ron_at_vcm=12.728, ron_swing=0.59375, vdd_level=1.62, ph1_rise=4.055e-08, ph1_fall=5.005e-08, ph2_rise=5.055e-08, ph2_fall=6.005e-08, p1_rise=4.1111e-08, p1_fall=5.0619e-08, p1e_rise=4.1074e-08, p1e_fall=5.0269e-08, p2_rise=5.1112e-08, p2_fall=6.062e-08, p2e_fall=6.0252e-08, p2_fall_before=4.0619e-08, p1_edge=1.3901e-10, reset_open=5.0346e-08, signal_open=5.0724e-08, amp_close=5.1249e-08, vout_read=-0.23675..0.23681, vout_steady=-0.19514, vout_before=-0.19518, vout_after=0.094247, memory_pct=1.1351, attenuation=0.96462, vcmi_start=1.0455 and 6 more
```

## sampler_tb at ff_rc_high

```
sampler_tb ff_rc_high: c_sampler_ff=4.0531, ron_current=-0.00017106..-0.00016759, ron_max=5.9668, ron_min=5.8461, ron_at_vcm=5.9076, ron_swing=0.1207, vdd_level=1.98, ph1_rise=4.055e-08, ph1_fall=5.005e-08, ph2_rise=5.055e-08, ph2_fall=6.005e-08, p1_rise=4.0932e-08, p1_fall=5.0434e-08, p1e_rise=4.0907e-08, p1e_fall=5.0211e-08, p2_rise=5.0937e-08, p2_fall=6.0435e-08, p2e_fall=6.0202e-08, p2_fall_before=4.0435e-08, p1_edge=1.0497e-10, reset_open=5.0262e-08, signal_open=5.0505e-08, amp_close=5.1031e-08, vout_read=-0.23997..0.23931, vout_steady=-0.19647, vout_before=-0.19655, vout_after=0.095718, memory_pct=0.85447, attenuation=0.97397, vcmi_start=1.2379 and 6 more
```

## sampler_tb at ss_cold

```
sampler_tb ss_cold: c_sampler_ff=4.5664, ron_current=-0.0001115..-0.00010678, ron_max=9.3654, ron_min=8.9688, ron_at_vcm=9.1608, ron_swing=0.39652, vdd_level=1.62, ph1_rise=4.055e-08, ph1_fall=5.005e-08, ph2_rise=5.055e-08, ph2_fall=6.005e-08, p1_rise=4.128e-08, p1_fall=5.0781e-08, p1e_rise=4.1238e-08, p1e_fall=5.0332e-08, p2_rise=5.1286e-08, p2_fall=6.0781e-08, p2e_fall=6.0319e-08, p2_fall_before=4.0782e-08, p1_edge=1.775e-10, reset_open=5.0429e-08, signal_open=5.0928e-08, amp_close=5.1473e-08, vout_read=-0.23846..0.2385, vout_steady=-0.19571, vout_before=-0.19579, vout_after=0.095458, memory_pct=0.81587, attenuation=0.97055, vcmi_start=1.2009 and 6 more
```

## sampler_tb at ss_rc_low

```
sampler_tb ss_rc_low: c_sampler_ff=4.5786, ron_current=-6.498e-05..-6.1543e-05, ron_max=16.249, ron_min=15.389, ron_at_vcm=15.81, ron_swing=0.85964, vdd_level=1.62, ph1_rise=4.055e-08, ph1_fall=5.005e-08, ph2_rise=5.055e-08, ph2_fall=6.005e-08, p1_rise=4.1277e-08, p1_fall=5.0788e-08, p1e_rise=4.1238e-08, p1e_fall=5.0329e-08, p2_rise=5.1281e-08, p2_fall=6.0788e-08, p2e_fall=6.0314e-08, p2_fall_before=4.079e-08, p1_edge=1.6597e-10, reset_open=5.0418e-08, signal_open=5.0931e-08, amp_close=5.1456e-08, vout_read=-0.236..0.23611, vout_steady=-0.19452, vout_before=-0.19468, vout_after=0.09409, memory_pct=1.0856, attenuation=0.96203, vcmi_start=1.0719 and 6 more
```

16 of 16 runs printed their figures.
