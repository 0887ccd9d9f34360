# Core resistance level, array load and offset shares

This record is an attempt that the design did not take. In a copy of the core, the RF and RD units were 4.86 um long instead of 6.48 um, and the fixed and trim segments 0.81 times their lengths in spice/wg_core.spice, so RF/RD and the trim table kept their ratios, with the tail and its cascode 11% wider to hold the output common mode. It met the step aims on the bare schematic but not with the drawn form's capacitance on S added (ss, code 31: 14.68 mV), so spice/wg_core.spice keeps the 6.48 um units. The offset shares below were taken on the sizes the design keeps. Every figure here is from the schematic (`--schematic`), ngspice-45 on one thread, with 50 MHz phases unless stated.

## Design

The 1 V step in core_step is a first-order rise whose time constant is about RF times Cc, 1.57 ns at ss_cold and code 0, where RF is largest and the high_po resistors are at their coldest. The old sizes ended that step 6 mV short at the normal phase end. A smaller Cc speeds the step but lets the output overshoot at ff and code 31, and a larger Cc is slower, so the resistance level was lowered instead. A shorter unit lowers RF and RD together. The step's time constant falls with RF, and the pole that the capacitance on S gives the feedback divider, at about 1/((RF||RD) C_S), moves up with it.

Each unit is about 0.81 times its former resistance, not 0.75, because the contact heads do not shrink with the body. The trim segments are scaled by the same 0.81, which keeps the gain at code 16 and the trim range within 0.2% of the former ones (core_dc at ss, below).

| Device (each side) | Design | Attempt |
|---|---|---|
| RF and RD units (xrf1 to xrf9, xrd1 to xrd7) | res_high_po 2.85 x 6.48 um | res_high_po 2.85 x 4.86 um |
| Fixed trim segment (xrfx) | l = 312.2 um, about 345 kOhm | l = 222.0 um, about 246 kOhm |
| Trim segments bit 4 to bit 0 (xsg4 to xsg0) | 53.46, 107.47, 215.48, 431.5, 863.5 um | 43.30, 87.05, 174.54, 349.52, 699.44 um |
| Tail I2 (xm2) | 104/2, about 150 uA | 115.6/2, about 167 uA |
| Tail cascode (xm2c) | 65/1 lvt | 72/1 lvt |

The core draws about 34 uA more from the supply (I2 on both sides). The drawn array shrinks by a quarter in length.

## Benches and configurations

Design runs used a parameterised copy of the core (build/h_core/wg_core_x.spice) with the parameters ccw (Cc side), cfw (CF side), m1w and m1l (I1), m2w, m2l, m2cw, m2cl and m2rw (tail, tail cascode and reference diode), rul (unit length) and tk (trim length factor), a copy of core_step that declares them (build/h_core/xstep.sp, bench xstep) and a copy of core_dc (build/h_core/xdc.sp, bench xdc). The configuration build/h_core/x.toml names that copy. build/h_core/xl.toml names a loaded copy of it (build/h_core/wg_core_xl.spice, written by build/h_core/mkload2.py) with the drawn array's extracted figures: 2.4 fF to vss on each internal node of RF and RD, 6 fF on rf4 and rd4 of each side, 113 fF on sp and sn and 105 fF on outp and outn. The step runs used rul = 4.86, tk = 0.81, m2w = 115.6 and m2cw = 72, the other parameters at their defaults. That is the attempted core except the fixed segment, which was then shortened from 252.9 to 222.0 um to centre the gain at code 16 (below). The shorter segment lowers the gain by about 0.16% and was not run through core_step.

## Step error

`signoff sim build/h_core/x.toml xstep --schematic -j 1 --corner ss,ss_cold --at code=0,16,31 --at rul=4.86 --at m2w=115.6 --at m2cw=72 --at tk=0.81 --out build/h_core/r75t_s`, and the same on build/h_core/xl.toml into build/h_core/r75tl_s for the loaded copy. The former figures are from the previous record (folders n_CORNER_CODE and n2_CORNER_CODE).

| step_err_mv (at most 4 at ss and ss_cold, 8 at tt and ff) | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Code 0, before | 1.33 | 3.22 | 5.97 | 0.43 |
| Code 0, attempt | 0.12 | 2.66 | 1.07 | 0.03 |
| Code 16, before | 0.04 | 2.14 | 1.18 | 0.06 |
| Code 16, attempt | 1.29 | 2.26 | 0.04 | 0.57 |
| Code 31, before | 1.81 | 1.13 | 0.18 | 0.58 |
| Code 31, attempt | 1.52 | 1.67 | 0.18 | 0.84 |

| step_drift_mv, attempt | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Code 0 | 1.69 | 1.16 | 1.53 | 0.94 |
| Code 16 | 0.44 | 3.95 | 0.30 | 0.30 |
| Code 31 | 3.32 | 3.13 | 0.24 | 1.21 |

tt and ff are from the same sweep at `--corner tt,ff` into build/h_core/r75t_f. In the attempt the 1 V step at ss overshoots a little (peak 510 mV for 495 mV settled at code 16, 516 for 469 at code 31) and relaxes to within 2.3 mV by the normal phase end. At ff it overshoots more than before (peak 586, 578 and 596 mV for 536, 500 and 474 mV settled at codes 0, 16 and 31) and settles within 0.9 mV by the phase end. The output common mode at the phase ends reads 0.875 to 0.898 V over the four corners (0.877 to 0.898 V before).

## Attempts

| Change (ss_cold code 0 unloaded, ss code 16 loaded) | Run folders | ss_cold, code 0 | ss, code 16, loaded | What it showed |
|---|---|---|---|---|
| None | n2_ssc_0, m_ss_16 | 5.97 | 5.62 | Unloaded, a first-order rise with a time constant of about 1.57 ns. Loaded, peak 562 mV for 495 mV settled, decaying over about 6 ns |
| None, loaded at ss_cold code 0 | m_ssc_0 | 0.18 (loaded) | | The load speeds the step at code 0, so the load moves it by 5.8 mV |
| Units 4.86 um, trim 0.75, tail 115.6/2, cascode 72/1 | r75_ssc_0, r75l_ss_16 | 1.07 | 2.90 | Loaded peak 584 mV, then 3 mV below the settled level at the phase end |
| Same with Cc 9 x 9 um | r75c9_ssc_0, r75c9l_ss_16 | 8.29 | 6.86 | Slower on both |
| Units 3.89 um, trim 0.6, tail 127/2, cascode 79/1 | r60_ss_16, r60l_ss_16 | 0.11 (ss, code 16, unloaded) | 9.03 | Loaded peak 600 mV and a ring, so a faster loop rings more with the load |
| Units 4.86 um, trim 0.81, tail 115.6/2, cascode 72/1 | r75t_s, r75tl_s | 1.07 | 2.27 | Kept |

Runs r75, r75c9 and r60 used `signoff sim build/h_core/x.toml xstep` (or xl.toml) with `--at rul=... --at tk=... --at m2w=... --at m2cw=...` and `--at ccw=9` where stated. With trim lengths at 0.75 the gain at code 16 at ss fell by 0.55% (2.0624 against 2.0738), and 0.81 restored it (2.0743), `signoff sim build/h_core/x.toml xdc --schematic -j 1 --corner ss --at tk=0.75,0.81 --at rul=4.86 --at m2w=115.6 --at m2cw=72 --out build/h_core/r75_dc`.

## Array load

The same sweep on the loaded copy (build/h_core/r75tl_s):

| step_err_mv, ss and ss_cold | Unloaded | Loaded | Change | Loaded peak, mV, for settled |
|---|---|---|---|---|
| ss, code 0 | 2.66 | 6.29 | 3.6 | 584 for 531 |
| ss, code 16 | 2.26 | 2.27 | 0.0 | 586 for 495 |
| ss, code 31 | 1.67 | 14.68 | 13.0 | 621 for 469 |
| ss_cold, code 0 | 1.07 | 0.37 | 0.7 | 545 for 526 |
| ss_cold, code 16 | 0.04 | 1.19 | 1.2 | 548 for 490 |
| ss_cold, code 31 | 0.18 | 1.60 | 1.4 | 590 for 463 |

With the former sizes the loaded copy read 0.18 mV at ss_cold and code 0 (m_ssc_0), 5.62 mV at ss and code 16 (m_ss_16, peak 562 mV) and 6.36 mV at ss and code 31 (m_ss_31), `signoff sim build/h_core/load2.toml core_step --schematic --corner CORNER --at code=CODE --out build/h_core/m_CORNER_CODE` for the first two and xl.toml with xstep at its defaults for the last.

The load limit of 2 mV is met at ss_cold and at ss code 16 and missed at ss codes 0 and 31. At ss and code 31 the loaded copy is worse than with the former sizes (14.68 against 6.36 mV), because the faster loop puts the ring's trough near the phase end. The loaded step overshoots by 10 to 32% at ss and rings about once before the phase end, and the amplifier input rings with it by about 2 mV. The 113 fF on S is three times the capacitance that the devices put there (CF was sized against about 35 fF). The loop's small-signal margin stays high with the load (below), so the overshoot is large-signal. The tail must discharge S at the input's slew rate, about I2 over the S capacitance or 1.1 V/ns with the load, and the sampler's edge is faster, so Min cuts off for a moment and the output overshoots. Neither a larger Cc nor a lower resistance level removed it (attempts above), and a CF sized against the wiring on S is not an option. The remedy lies with the S wiring of the drawn array or with more tail current.

## Loop margins and poles

`signoff sim build/h_core/core2.toml xstab --schematic -j 1 --corner tt,ss,ss_cold,ff --at code=0,16,31 --out build/h_core/st2`. build/h_core/xstab.sp is core_stab with the local loop gain written to loop.txt, and build/h_core/poles.py reads it. The core alone, with the current sizes except the fixed segment at 252.9 um:

| Figure | Code | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| pm_local_deg (at least 45) | 0 | 78.7 | 82.8 | 85.6 | 75.2 |
| | 16 | 76.2 | 80.6 | 83.7 | 72.5 |
| | 31 | 73.5 | 78.2 | 82.0 | 69.7 |
| Local crossover, MHz | 0 | 248 | 220 | 334 | 307 |
| | 16 | 250 | 221 | 333 | 310 |
| | 31 | 247 | 217 | 324 | 308 |
| pm_cm_deg (at least 45) | 0 | 102.4 | 95.1 | 79.5 | 115.4 |
| | 16 | 117.3 | 109.4 | 92.9 | 135.7 |
| | 31 | 134.2 | 124.1 | 105.5 | 171.1 |

The worst local margin is 69.7 deg at ff and code 31. At ff the dominant pole of the local loop lies at 2.25 to 2.35 MHz, and the loop gains 13.3, 15.9 and 18.8 deg of phase beyond that pole at crossover for codes 0, 16 and 31. A single non-dominant pole giving that phase would sit at 1.30, 1.09 and 0.90 GHz. The excess phase does not grow as one pole's would (10 deg is already reached near 31 MHz, and 45 deg not below 10 GHz), so those figures are equivalents and no pole was fitted.

With the array load (build/h_core/core2l.toml, the current schematic with the loaded figures, `--corner ss,ff --at code=0,31 --out build/h_core/st2l`) the local margin reads 79.4 and 74.1 deg at ss and 69.9 and 63.8 deg at ff for codes 0 and 31, crossover 181 to 256 MHz.

The whole-circuit stab (benches/stab.sp) was not run with these sizes.

## Offset shares

The core's output offset over ten fixed-seed mismatch samples, `signoff sim build/h_core/sch.toml core_dc --schematic -j 1 --corner CORNER --samples 10 --out build/h_core/mc_CORNER`, with the former sizes:

| Corner | Offset sigma, mV | Range, mV |
|---|---|---|
| ss | 7.92 | -17.7 to 7.1 |
| ss_cold | 8.25 | -19.1 to 6.0 |

Each group's share was taken by sensitivity. A copy of the core (build/h_core/wg_core_sens.spice) puts a source in series with the gate of each p-side device and a resistor in series with RF, and a copy of core_dc (build/h_core/xsens.sp) reads the output offset for 1 mV on each gate and 88 Ohm (1%) on RF, `signoff sim build/h_core/sens.toml xsens --schematic -j 1 --corner CORNER --out build/h_core/sens_CORNER`. The sigma of each pair's threshold difference is sqrt(2) times the kit's vth0_slope over sqrt(W L) (3.356 mV um for nfet_01v8, 5.456 for nfet_01v8_lvt, 5.856 for pfet_01v8 and 13.89 for pfet_01v8_lvt), and that of RF is from the kit's body_pelgrom of 0.03552 per sqrt(um2) for each of nine units plus the contact heads.

| Group | Output per mV (ss, ss_cold) | Pair sigma | Output sigma at ss, mV | at ss_cold, mV |
|---|---|---|---|---|
| Min (12/1 lvt) | 2.07, 2.05 | 2.23 mV | 4.6 | 4.6 |
| I1 (xm1, 80/2) | 6.45, 6.70 | 0.65 mV | 4.2 | 4.4 |
| I2 tail (xm2, 104/2) | 11.8, 15.6 | 0.33 mV | 3.9 | 5.1 |
| RF units | 3.48 and 3.72 per 1% | 0.41% | 1.4 | 1.5 |
| I1 cascode (xm1c, 40/0.5) | 0.20, 0.45 | 1.85 mV | 0.4 | 0.8 |
| Tail cascode (xm2c, 65/1 lvt) | 0.61, 0.36 | 0.96 mV | 0.6 | 0.3 |
| Second stage (xmp2, xmn3) | -0.04, -0.04 | 3.9 and 1.2 mV | 0.2 | 0.2 |
| Sum of squares | | | 7.5 | 8.4 |

The sum agrees with the sampled sigma (7.92 and 8.25 mV). The tail is as large a term as I1 and the largest at ss_cold. A 4 um long I1 and tail at twice the width (160/4 and 208/4, reference diode 32/4, so the ratios hold) cut the sigma over the same ten samples from 11.6 to 8.49 mV at ss in the parameterised copy, `signoff sim build/h_core/x.toml xdc --schematic -j 1 --corner ss --samples 10 [--at m1w=160 --at m1l=4 --at m2w=208 --at m2l=4 --at m2rw=32] --out build/h_core/mc_x0_ss` (mc_x1_ss with the sizes). The copy draws other samples than the schematic, which read 7.92 mV, so only the pair of runs on the copy compares. The longer devices were not taken into the schematic, because the tail's larger capacitance at tp slows the step (see the cascode's comment) and no step was run with them.

## Common mode

`signoff sim build/h_core/sch.toml core_dc --schematic -j 1 --corner tt,ss,ss_cold,ff --out build/h_core/dc4` (core with wg_bias) and `signoff sim build/h_core/sch.toml untrim --schematic -j 1 --samples 0 --corner CORNERS --out build/h_core/ut5` (tt and ss) and ut4 (ss_cold and ff), all with the current schematic:

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Whole-circuit gain at code 16 (untrim, 2 +-1%) | 2.0120 | 2.0023 | 1.9828 | 2.0186 |
| Core gain at code 16 | 2.0829 | 2.0711 | 2.0486 | 2.0888 |
| Core gain at code 0 | 2.2311 | 2.2201 | 2.1996 | 2.2351 |
| Core gain at code 31 | 1.9727 | 1.9608 | 1.9368 | 1.9794 |
| Step below and above code 16, % | 0.35, 0.39 | 0.35, 0.40 | 0.36, 0.41 | 0.34, 0.39 |
| Gain change for +50 mV of input common mode | -0.70% | -1.22% | -0.73% | -0.66% |
| Output common mode at zero input (core_dc), V | 0.891 | 0.898 | 0.895 | 0.884 |
| Whole-circuit output common mode (untrim), V | 0.886 to 0.889 | 0.890 to 0.892 | 0.890 to 0.893 | 0.879 to 0.883 |
| S at zero input, V | 0.443 | 0.463 | 0.455 | 0.403 |

With the fixed segment at 252.9 um the whole circuit read 2.0151, 2.0055, 1.9860 and 2.0217 (build/h_core/ut3), over the limit at ff, and 222.0 um centres it.

The gain's common-mode term is -0.66 to -1.22% against -0.70 to -1.35% before, and still far over the 0.2% aimed at. The wider tail and cascode held the output common mode (0.875 to 0.898 V at the phase ends over the corners, inside 0.85 to 0.95 V) but did not move S, which sits at Min's Vgs below vcmi and squeezes the tail cascode. The term comes from that headroom, and no size change to the tail, its cascode or vcmi's replica was tried in this round. The replica of Min at the new current density (previous record) raised S by 70 mV and cut the term to -0.73% at ss, at a cost of 1.2% of gain.

## Not met or not run

| Item | State |
|---|---|
| step_err_mv, array load | moves by 3.6 mV at ss code 0 and 13.0 mV at ss code 31 against 2 mV, caused by the S wiring (113 fF). Loaded ss code 31 is worse than with the former sizes |
| Gain change for 50 mV of input common mode | -0.66 to -1.22% against 0.2% |
| Offset | sigma 7.9 to 8.3 mV over ten samples with the former sizes. Not sampled with the current sizes, where the shorter RF units raise the RF term by about 15% and the smaller RF lowers the I1 and tail terms by about 10% |
| Longer I1 and tail | 160/4 and 208/4 tried for offset in core_dc only, not in core_step |
| Whole-circuit stab, settle, 100 MHz step | not run with these sizes |
| core_step with the final fixed segment (222.0 um) | not run, the step runs used 252.9 um |
