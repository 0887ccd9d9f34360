# Cancelling the one-sample memory

The shared amplifier inputs (topp, topn in wg_sampler; ainp, ainn in the top) are not reset between the channels, and about 20 fF a side of junctions, wiring and the follower's gate kept 1.5 to 1.7% of each sample in the next one. Calibration trims the gain of a sample that follows a zero sample, so a held input read that gain plus the memory: 2.053 at tt.

Each wg_sampler now carries two capacitors, xa and xb (cap_mim_m3_1, 2 x 2 um, about 9.5 fF with 1 fF of estimated wire), each behind two 0.6/0.35 um pfet_01v8_lvt switches. While its channel tracks, xa is on topp and xb on topn, so at the end of the other channel's amplify phase they hold that sample's input voltages. While its channel amplifies, xa is on topn and xb on topp. The other channel's pair does the same in turn, so on each input two capacitors bring the opposite input's previous voltage against the memory charge. The added load lowers the sampling path's attenuation from 0.966 to 0.944 at tt, so the core's RF gained two units (eleven a side) and its fixed trim segment went from 312.2 um to 51.5 um, which brings the calibrated codes back near mid-range. A first try at 46 um left the codes at 14 (tt), 14 (ss), 9 (ss_cold), 16 (ff) and 19 (ff, 1.62 V, 85 C), and the model's yield over 1000 draws at ss_cold then put 17 parts outside 2 +-1.5% with 117 searches at code 0 or 31, so the segment was lengthened to raise the gain at each code by about 1%.

## Runs

ngspice 45 on one thread through `signoff sim`, wg_core extracted from the layout drawn by `make layout` (`signoff run signoff/wg_core.toml` passed: DRC, LVS and the planted fault, for both segment lengths), every other block its schematic. Each run has its own folder under build/h20 (not committed). The sampler_channel runs were made with the 46 um segment; the core at code 16 is their load, and the memory is the sampler's.

| Run | Command |
|---|---|
| sc_C | `signoff sim signoff/wendel_gain.toml sampler_channel --corner C --out build/h20/sc_C` at tt, ss_cold and ff |
| main2_C | `signoff sim signoff/wendel_gain.toml main --corner C --out build/h20/main2_C` at tt, ss, ss_cold and ff (ff also runs ff at 1.62 V and 85 C) |
| settle2_C | `signoff sim signoff/wendel_gain.toml settle --corner C --out build/h20/settle2_C` at tt, ss, ss_cold and ff |
| cs2_ss_cold | `signoff sim signoff/wendel_gain.toml core_step --corner ss_cold --out build/h20/cs2_ss_cold` |
| untrim2_ssc | `signoff sim signoff/wendel_gain.toml untrim --corner ss_cold --out build/h20/untrim2_ssc` |

## Results

Before: the CI run on commit d373312 for the rows that it holds, and whole-circuit and sampler_channel runs on the circuits of commit 044c84e for the held gain and the sampler_channel memory. After: the runs above.

| Figure | tt | ss | ss_cold | ff | ff, 1.62 V, 85 C |
|---|---|---|---|---|---|
| One-sample memory, % (sampler_channel), before | 1.60 | | 1.49 | 1.73 | |
| One-sample memory, channel 1 / 2, % (sampler_channel), after | -0.043 / -0.047 | | -0.236 / -0.233 | 0.196 / 0.180 | |
| Sampling path attenuation at the calibration level (sampler_channel), after | 0.9445 | | 0.9431 | 0.9428 | |
| One-sample memory, mV for a 1 V step (settle), before | 15.85 | 15.42 | 15.42 | 17.10 | |
| One-sample memory, mV for a 1 V step (settle), after | 1.06 | 2.39 | 1.92 | 1.36 | |
| Gain after trim, after a zero sample (main), after | 2.0065 to 2.0067 | 1.9966 to 1.9970 | 2.0038 to 2.0042 | 2.0003 to 2.0005 | |
| Gain for a held input (main), before | 2.053 | 2.029 | 2.048 | 2.036 | 2.045 |
| Gain for a held input (main), after | 2.009 | 1.989 | 2.007 | 2.006 | 2.006 |
| Calibrated code (main), before | 14 | 15 | 11 | 17 | 18 |
| Calibrated code (main), after | 16 | 16 | 12 | 18 | 20 |
| Residue error over the staircase, mV (main), before | 13.45 | 7.22 | 10.49 | 9.67 | 21.4 |
| Residue error over the staircase, mV (main), after | 2.65 | 2.89 | 1.37 | 1.85 | 10.75 |
| Output common mode at the first trial, mV (main), before | -3.7 | -6.8 | -5.7 | 1.9 | -7.5 |
| Output common mode at the first trial, mV (main), after | -3.51 | -6.65 | -5.93 | 2.28 | -6.52 |
| Output common mode, lowest, V (main), after | 0.895 | 0.892 | 0.896 | 0.886 | 0.842 |
| Start-up, ns (main), after | 69 | 119 | 169 | 19 | 1299 |
| Peak of the 1 V step beyond its held value, % (settle), before | 8.50 | 6.62 | 0.74 | 15.46 | |
| Peak of the 1 V step beyond its held value, % (settle), after | 4.62 | 1.18 | 0.00 | 12.13 | |
| Settling error against the same phase held, mV (settle), before | | 3.13 | 2.52 | | |
| Settling error against the same phase held, mV (settle), after | 2.64 | 1.79 | 3.71 | 1.61 | |
| Core alone, code 0, 1 V step against the same phase held, mV (core_step), before | | 1.74 | 5.99 | | |
| Core alone, code 0, 1 V step against the same phase held, mV (core_step), after | | | 9.37 | | |
| Untrimmed gain, 40 values (untrim), before | | | 1.955 to 1.990 | | |
| Untrimmed gain, 40 values (untrim), after | | | 1.947 to 1.986 | | |

The held-input gain and the gain after a zero sample lie within 1.97 to 2.03 at every corner run, and the memory row is met at every corner. The overshoot falls at every corner; it now meets its 2% at ss and ss_cold and stays above it at tt and ff. The output common mode at the first trial moves 0.2 mV further from its settled value at ss_cold, where it was already outside 5 mV, and comes closer at ss and at the crossing. At ss_cold and code 0 the core alone ends its step 9.37 mV from its held value against the 4 mV aimed for, up from 5.99 mV, because eleven RF units raise the code-0 gain and slow the loop.

The waveform of vod in settle (46 um segment, runs settle_C of the same commands) was read from 1 ns before each corner's first amplify phase to its end: it crosses zero within 2 ns, peaks at -0.604 V (ff) and -0.569 V (tt) against held values of -0.501 and -0.504 V, and at ss_cold rises monotonically to -0.501 V at the phase end against -0.506 V held, creeping by about 4 mV over the next 100 ns of the held phase.
