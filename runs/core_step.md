# Core step response and output common mode with swing

The amplify phase is 9.3 ns at 50 MHz, and the comparator samples the residue on the fall of the early phase (p2e or p1e), about 0.3 ns after the nominal phase end. This record gives the core's output over the last nanoseconds before that fall, and the output common mode, for +-200 mV and full-scale +-250 mV inputs. It also gives the causes found for the slow settling at ss and for the common-mode rise at ss_cold, and the stability, DC and start-up figures of the core after the fixes.

## Bench

benches/blocks/core_step.sp holds wg_bias, wg_clkgen, both wg_sampler channels and wg_core with 500 fF per output and code 16 from kit tie cells. The supply is up from the start with the CM control node at 0.66 V, and the input is zero for twenty periods. Then each phase takes one of 0, +200, 0, -200, 0, +250, 0, -250, +250, -250, 0, 0 mV, so four levels are amplified after a zero sample and the last full-scale pair after a sample of the other sign. The deck prints vod 2, 1, 0.5 and 0.2 ns before each phase end and at the early phase's fall, step_drift_mv (the largest change of vod from 1 ns before the phase end to that fall) and the highest and lowest vocm 0.2 ns before the phase end. The table below was read from the deck's wave file, with the early fall found on the waveform.

`signoff sim signoff/wendel_gain.toml core_step --schematic --corner CORNER --out build/core2_step_CORNER` (or the same configuration with the wg_core layout line removed, which is the same schematic run), schematic, ngspice-45 on one thread. wg_core.spice cd095091af48... (the runs used a copy that differs only in two comments), wg_bias.spice f0823bc73232..., wg_sampler.spice 34c83391ede9..., wg_clkgen.spice c5e0f356b60a....

## Results

vod in mV. "Last ns" is the change over the nanosecond before the early phase falls.

| Level, channel | Corner | 1 ns before | At the early fall | Last ns | vocm at the end, V |
|---|---|---|---|---|---|
| -200 mV after zero, ch2 | tt | 404.64 | 404.03 | 0.61 | 0.9000 |
| +250 mV after zero, ch2 | tt | -505.78 | -504.94 | 0.84 | 0.9004 |
| +250 mV after -250 mV, ch1 | tt | -502.57 | -500.15 | 2.42 | 0.8984 |
| -200 mV after zero, ch2 | ss | 402.18 | 402.07 | 0.11 | 0.9044 |
| +250 mV after zero, ch2 | ss | -502.31 | -502.06 | 0.25 | 0.9047 |
| +250 mV after -250 mV, ch1 | ss | -499.28 | -498.70 | 0.58 | 0.8976 |
| -200 mV after zero, ch2 | ss_cold | 398.58 | 398.99 | 0.41 | 0.9002 |
| +250 mV after zero, ch2 | ss_cold | -496.20 | -496.77 | 0.57 | 0.9013 |
| +250 mV after -250 mV, ch1 | ss_cold | -490.79 | -491.26 | 0.47 | 0.8994 |
| -200 mV after zero, ch2 | ff | 404.46 | 404.68 | 0.22 | 0.8910 |
| +250 mV after zero, ch2 | ff | -505.46 | -505.88 | 0.42 | 0.8915 |
| +250 mV after -250 mV, ch1 | ff | -499.18 | -500.22 | 1.04 | 0.8924 |

Over the whole record the phase-end vocm stays within 0.897 to 0.900 V at tt, 0.896 to 0.905 V at ss, 0.898 to 0.902 V at ss_cold and 0.891 to 0.893 V at ff. The deck's step_drift_mv, the largest change of vod from 1 ns before the nominal phase end to the early phase's fall, reads 3.37 mV at tt, 0.29 mV at ss, 0.87 mV at ss_cold and 1.26 mV at ff (ss and ss_cold from a second run with build/core2_step2_CORNER). At tt the output still falls with a time constant of about 1 ns after a 1% overshoot, while the differential input is steady to 0.05 mV over the last 2 ns. At ff it rings once (peak 537 mV for 500 mV after a sample of the other sign) and still moves by about 1 mV/ns at the end.

Before the fixes the same bench read, for +200 mV after zero at ss, -404.26 mV 1 ns before the phase end and -399.09 mV at the early fall, after a peak of -437.0 mV (still moving by about 3.5 mV/ns). At ss_cold the phase-end vocm climbed with each large step: 0.919, 0.934, 0.948, 0.960, 0.976 and 0.979 V.

## Cause of the slow settling

A reduced deck (a copy under build/, core and bias only, input from ideal sources through 100 ohm and 500 fF per side, CMFB frozen) repeated the ss waveform: +200 mV gave a peak of 443 mV and 412.5 mV once settled. The overshoot was linear (5.4% for a 20 mV step, 7.5% for 200 mV), so it was not slewing. Replacing, one at a time, vbn, iref, vbp and vbpc by ideal sources at their operating points, I1 by ideal current sources, and the second-stage PMOS by a wider one left it unchanged. Replacing the tail cascode by an ideal current source removed it. The cascode's Cgs (100/2, about 1.1 pF) sits on the tail node tp, and above a few megahertz the cascode looks from S like its ro in series with tp's capacitance scaled down by its intrinsic gain, a series RC whose time constant is that of tp, about 1.4 ns at ss. Each step of S pushes current through it into RF for several nanoseconds. The stab bench does not show it, because the loop gain's phase hardly moves.

The cascode is now 50/1 (the same W/L, a quarter of the gate area), and Cc went from about 100 fF (7 x 7) to about 130 fF (8 x 8), because the shorter cascode alone still left a 2.5% overshoot. On the reduced deck at ss, the error 9 ns after a 200 mV step went from -0.5 to 0.16 mV and after a 400 mV step from -5.1 (Cc 8 x 8 with the old cascode) to -0.48 mV.

## Cause of the common-mode rise

The reduced deck with the CMFB clocked at 50 MHz and alternating 0 and +-250 mV inputs reproduced the rise at ss_cold: vocm reached 0.988 V while vctl settled 5.3 mV below vbcm, far from the refresh's own relation (vocm - vcm = vctl - vbcm). The CF2 bottom plates, which should sit at vctl while sensing and at vbcm while refreshing, read 0.56 to 1.04 V against 0.69 V. The bottom-plate switch was a regular NMOS 0.42/0.15, and at 0.7 V source level, 1.62 V and -40 C its threshold with body effect leaves it nearly off, so the plates floated with the output steps and each full-scale residue moved charge off vctl. With an lvt NMOS 0.84/0.15 the same deck held vocm at 0.896 to 0.904 V. Four times the CF2 with the old switch made it worse (1.02 V), which pointed at the refresh path rather than the amplifier. A DC sweep of the core with the refresh relation held ideally kept vocm within 0.1 mV of 0.9046 V from -250 to +250 mV, so the amplifier's own common mode does not move with swing.

## Core figures after the fixes

`signoff sim CONFIG BENCH --corner CORNER` with the schematic core, ngspice-45 on one thread, netlists as above.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| pm_local_deg (stab, at least 45) | 83.1 | 87.8 | 91.7 | 78.9 |
| Local loop crossover, MHz | 240 | 217 | 323 | 291 |
| pm_cm_deg (stab, at least 45) | 104.9 | 94.6 | 80.0 | 123.8 |
| cm_dc_gain (stab) | -12.3 | -13.4 | -15.7 | -10.3 |
| cm_fast_mag (stab, at most 2.5) | 1.68 | 1.88 | 2.20 | 1.35 |
| vocm_step_mv for +20 mV on vcm (stab) | 19.97 | 19.81 | 19.69 | 19.80 |
| Gain at code 16 (core_dc) | | 2.0719 | 2.0612 | |
| Gain change for +50 mV of input CM (core_dc) | | -0.30% | -0.60% | |
| Input capacitance per side, fF (core_dc) | | 5.27 | 5.96 | |
| vocm within 5 mV after the ramp, ns (core_startup) | | | 250 | |
| vcmi within 5 mV after the ramp, ns (core_startup) | | | 60 | |

The first-pass core read 2.0705 and 2.0603 for the gain at ss and ss_cold, -0.27% and -0.59% for the common-mode term, and 420 ns for the vocm start-up at ss_cold. The start-up is faster because the CF2 bottom plates now reach vbcm and vctl. The start-up bench still reads a vocm peak of 1.55 V at ss_cold about 80 ns after the ramp, as before.

## Untrimmed gain

`signoff sim signoff/wendel_gain.toml untrim --schematic --corner CORNER --samples 20 -j 2 --out build/core2_untrim_CORNER`, schematic, 20 fixed-seed mismatch samples, netlists as above.

| Figure | ss | ss_cold |
|---|---|---|
| gain_untrimmed, 40 values (1.91 to 2.09) | 2.0013 to 2.0196 | 1.9635 to 2.0081 |
| Mean | 2.0101 | 1.9905 |
| Sigma | 0.27% | 0.62% |
| Output offset at zero input, sigma (read from the waves) | 7.6 mV | 8.2 mV |
| vocm at the pairs | 0.898 to 0.911 V | 0.893 to 0.908 V |

The first-pass core read means of 1.9988 (ss) and 1.9822 (ss_cold). Both means moved up, by 1.1% at ss and 0.4% at ss_cold, while the DC gain on core_dc moved by less than 0.1%. On core_step at ss the level read 0.2 ns before the phase end went from 400.2 to 402.2 mV for the same input. The share of this shift due to the end of the slow tail and the share due to the changed input and S-node capacitances were not separated. The two corners now differ by 1.0% in mean gain.

## Not run or open

The tt and ff step responses are not yet clean enough (2.4 and 1.0 mV of movement in the last nanosecond after a full-scale sample of the other sign). The reduced deck at tt shows the same 1 ns tail, about half of which goes with an ideal tail current, so the tail cascode still adds to it and something else gives the rest. The stab, core_dc and core_startup figures above are single runs without mismatch. The one-sample memory (Cp on the amplifier inputs, dominated by Min's gate) and the output offset were not worked on. The gain's common-mode term is still above 0.2% at ss and ss_cold.

## Drawn core

On the extracted core the same bench read step_drift_mv 20.9 at ss with Cc 8 x 8, because of the capacitance on the internal nodes of the RF and RD array. Cc is now 9 x 9 um. The extracted figures at every corner, and how the cause was found, are in the record of the drawn core (section "Settling of the drawn core"): step_drift_mv 8.69 at tt, 2.35 at ss, 1.16 at ss_cold and 1.02 at ff, with pm_local from 85 to 96 deg. The figures above are for Cc 8 x 8. The schematic alone at Cc 9 x 9 reads 16.1 at ss and 1.82 at tt.
