# Model bench at the four corners

The behavioural model of wendel-gain (python/wgain/model.py) describes the residue amplifier by its equations: the gain against code from RD, RF's fixed part, the five trim segments and the conductance at S, with the follower's transfer; the second- and third-order terms; the input common-mode terms; slew and linear settling; each sampling path's transfer and the one-sample memory on the shared amplifier input; the comparator's threshold in each polarity; and the input-referred noise, which is a .noise estimate. It runs the search and the averaging of the calibration logic on the modelled residue at the comparator's sampling instant, and takes the calibrated gain as main.gain does, the mean of each channel's +-200 mV pair gains after a zero sample, 100 ps before each amplify phase ends.

The model bench (python/wgain/model_bench.py) writes five decks from benches/model/ into its run folder at each corner, simulates them one after the other with ngspice on one thread, fits the model, calibrates it, and compares its calibrated gain with that of the transistors. It prints model.gain_delta_pp = 100 |G_model - G_transistor| / 2 and every fitted parameter.

| Deck | Blocks | What it gives |
|---|---|---|
| core_dc | wg_core, wg_bias | DC gain and S swing at all 32 codes (+-200 mV), the transfer to +-250 mV at code 16, the input common-mode terms, one RD/RF unit's resistance |
| noise | wg_core, wg_bias, one wg_sampler | .noise of the core at code 16 (to 100 GHz) and of the charge voltage of a channel tracking the calibration input (to 1 THz), with each resistor's share |
| comparator | wg_comparator, wg_clkgen | decisions at 0.5 and 1.5 mV either side of both compare levels, and the threshold where the latch input crosses zero between the two levels that change the decision |
| step | both wg_sampler channels, wg_core, wg_comparator, wg_clkgen, wg_bias | pairs after zero samples at code 16 on both channels, a 1 V step after a sample of the other sign, calibration samples in both polarities with the comparator enabled, and a +-200 mV pair on channel 1 at codes 17, 18, 20, 24 and 15, each code driven through kit buffers |
| calibration | the whole circuit (wendel_gain with wg_logic) | main up to the first gain pairs: power-up, calibration, then the pairs of n 0 to 8 with the staircase cut |

## Run

The bench entry was added to a copy of the configuration, build/model/wg.toml, and each corner was run with `signoff sim build/model/wg.toml model --corner CORNER --out build/model/final/CORNER` from the project root, at most two corners at a time, on a machine shared with other runs. wg_core is the netlist extracted from build/layout/wg_core.gds (sha256 3060776f1951...), and the other blocks are schematic: spice/wg_sampler.spice (34c83391ede9...), spice/wg_comparator.spice (1f6cf3ad7f48...), spice/wg_clkgen.spice (c5e0f356b60a...), spice/wg_bias.spice (f0823bc73232...), with spice/wg_core.spice at b07414aab6a3.... The decks were benches/model/core_dc.sp (7d2322cdcc31...), noise.sp (aad50f7c448b...), comparator.sp (7e4e020e880e...), step.sp (e7f729127a61...) and calibration.sp (315e48973484...). The CPU times are the ngspice processes' user and system time. No mismatch was drawn.

## Results

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| model.gain_delta_pp (row model_agreement, at most 0.6) | 0.044 | 0.166 | 0.080 | 0.037 |
| Calibrated gain, model | 1.9963 | 1.9956 | 2.0005 | 2.0139 |
| Calibrated gain, transistors | 1.9954 | 1.9989 | 1.9989 | 2.0131 |
| Searches and final code, model | 19, 19, 19 | 19, 19, 19 | 15, 15, 15 | 15, 15, 15 |
| Searches and final code, transistors | 17, 18, 18 | 19, 19, 19 | 14, 14, 14 | 15, 15, 15 |
| Model gain at the transistors' code | 2.0012 | 1.9956 | 2.0005 | 2.0139 |
| CPU, core_dc (s) | 18.8 | 19.0 | 24.9 | 27.1 |
| CPU, noise (s) | 1.7 | 1.7 | 1.9 | 1.9 |
| CPU, comparator (s) | 33.7 | 29.7 | 30.7 | 30.9 |
| CPU, step (s) | 78.4 | 65.1 | 69.4 | 118.0 |
| CPU, calibration (s) | 232.0 | 218.7 | 208.5 | 247.3 |
| CPU, whole bench (s) | 364.7 | 334.3 | 335.5 | 425.2 |

Every corner meets the model_agreement row. At tt and ss_cold the model ends one code above the transistors. At tt its gain at the transistors' code is 0.29% above theirs, and the one-code step almost cancels that. At ss_cold the end-of-phase conductance fitted to segment 0 is zero, so codes 14 and 15 give the model the same gain.

## Fitted parameters

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Unit resistance, RD and RF unit (ohm) | 881.3 | 1027.1 | 973.2 | 738.0 |
| RD, 7 units (kohm) | 6.169 | 7.190 | 6.812 | 5.166 |
| RF fixed part, 9 units (kohm) | 7.932 | 9.244 | 8.759 | 6.642 |
| Conductance at S besides RD (uS) | 0.408 | 0.317 | 0.239 | 0.613 |
| Segment 0, DC (uS) | 1.249 | 1.094 | 1.168 | 1.458 |
| Segment 1, DC (uS) | 2.493 | 2.180 | 2.329 | 2.912 |
| Segment 2, DC (uS) | 4.980 | 4.343 | 4.644 | 5.823 |
| Segment 3, DC (uS) | 9.964 | 8.695 | 9.298 | 11.646 |
| Segment 4, DC (uS) | 19.909 | 17.376 | 18.575 | 23.262 |
| Follower transfer at S | 0.9863 | 0.9812 | 0.9774 | 0.9876 |
| Worst fit error against the 32 DC gains (%) | 0.0077 | 0.0094 | 0.0051 | 0.0074 |
| DC gain at codes 0, 16, 31: code 0 | 2.2577 | 2.2458 | 2.2362 | 2.2615 |
| code 16 | 2.0841 | 2.0705 | 2.0599 | 2.0908 |
| code 31 | 1.9597 | 1.9455 | 1.9344 | 1.9679 |
| Third-order term, relative (1/V2) | 0.0038 | -0.0212 | -0.0859 | 0.0089 |
| Gain change for +50 mV of input common mode (%) | -0.134 | -0.318 | -0.608 | -0.139 |
| Segment 0 at the end of the phase (uS) | 0.680 | 1.2e-16 | 1.3e-16 | 1.396 |
| Segment 1 at the end of the phase (uS) | 1.765 | 0.327 | 0.836 | 2.651 |
| Segment 2 at the end of the phase (uS) | 4.177 | 1.937 | 2.643 | 5.625 |
| Segment 3 at the end of the phase (uS) | 9.514 | 5.247 | 6.646 | 11.833 |
| Segment 4 at the end of the phase (uS) | 19.204 | 12.002 | 13.854 | 23.814 |
| Transfer, channel 1 signal path | 0.9639 | 0.9435 | 0.9403 | 0.9580 |
| Transfer, channel 2 signal path | 0.9639 | 0.9427 | 0.9414 | 0.9585 |
| Transfer, calibration path with the comparator | 0.9699 | 0.9538 | 0.9419 | 0.9571 |
| Output offset, channel 1 (mV) | -0.312 | -0.155 | -0.039 | 0.040 |
| Output offset, channel 2 (mV) | 0.074 | 0.037 | -0.014 | 0.008 |
| One-sample memory, fitted (%) | 0.997 | 0.768 | 1.369 | 2.009 |
| Memory read as the settle bench does, at 9.3 ns (%) | -0.685 | -1.501 | 0.560 | 2.449 |
| Sampling fit rms (mV) | 0.409 | 1.618 | 0.892 | 0.204 |
| Slew rate (V/ns) | 0.159 | 0.106 | 0.143 | 0.235 |
| Time constant (ns) | 0.288 | 0.677 | 0.606 | 0.091 |
| Delay (ns) | 1.354 | 1.402 | 1.429 | 1.167 |
| Tail share | 1.1e-21 | 0.014 | 0.020 | 5.7e-15 |
| Tail time constant (ns) | 3.02 | 0.68 | 34.88 | 1.44 |
| Worst settling error at 9.3 ns (mV) | 1.308 | 2.075 | 0.951 | 0.201 |
| Slew rate, calibration samples (V/ns) | 0.099 | 0.079 | 0.101 | 0.146 |
| Time constant, calibration samples (ns) | 0.244 | 0.802 | 0.785 | 0.064 |
| Worst settling error at 9.3 ns, calibration samples (mV) | 1.284 | 0.899 | 0.708 | 0.139 |
| Comparator instant after the amplify phase starts (ns) | 9.754 | 9.825 | 9.828 | 9.708 |
| Residue move from 9.3 ns to the comparator's instant (%) | -0.335 | -0.145 | -0.037 | 0.093 |
| Threshold, polarity 0 (mV) | -400.055 | -400.341 | -400.061 | -400.013 |
| Threshold, polarity 1 (mV) | 400.053 | 400.340 | 400.060 | 400.009 |
| Comparator offset (mV) | -0.0010 | -0.0003 | -0.0002 | -0.0023 |
| Noise of the core, input-referred, .noise estimate (uV rms) | 445.9 | 461.7 | 406.7 | 422.8 |
| Noise of the sampler tracking, .noise estimate (uV rms) | 76.9 | 78.5 | 62.2 | 72.2 |
| Share of the core's output noise from resistors (%) | 6.23 | 6.22 | 5.80 | 6.21 |

RD and RF's fixed part are their unit counts times the unit resistance at the corner, so the conductance at S absorbs any departure of the array from 7 and 9 units. Every resistor in the core makes noise in .noise (the table gives their share of the output noise). The core's figure is its output noise to 100 GHz over the gain at code 16, and the sampler's is the charge voltage of both sides while tracking (about kT/C of 1.2 pF a side). Both are .noise estimates and not a sampled-noise analysis. The core's DC output offset and its common-mode offset term are zero without mismatch and are not listed.

## What the block runs showed

- The comparator's front end moves the residue during calibration. With cmp_en high the residue at code 16 was 395.95 mV at ss_cold against 394.37 mV without the comparator, which is the 395.80 mV that the whole circuit shows. The step deck therefore carries the comparator, and the calibration samples get their own settling fit and transfer.
- The DC gain against code does not give the gain at the end of an amplify phase at other codes. At ss_cold the pair at code 14 read 399.8 mV against 394.4 mV at code 16, a ratio of 1.0137 where the DC gains give 1.0093, and the whole circuit's pairs at code 14 read the same 399.8 mV. The model therefore keeps the DC fit of the 32 codes and fits a second set of segment conductances, those at the end of the phase, to the step deck's pairs at codes 15 to 24. These are effective values. They fall to between 0% (segment 0 at ss and ss_cold) and 100% of the DC ones, and no physical cause was found in the time of this run.
- The first sample after a code change reads 0.4 to 1.9 mV less than the same code held (ss_cold), so the trim-code edge moves each calibration decision. Those samples are left out of the other fits and set the code-edge share, described under Code-edge share below.
- At tt the steps overshoot by about 10 mV at 6 ns and are still falling by about 1.3 mV a nanosecond at 9.3 ns. The settling model has no overshoot, and its worst error at 9.3 ns is 1.3 mV at tt and 2.1 mV at ss.
- From the end of the phase (9.3 ns) to the comparator's instant (p2e falling) the residue moves by -0.33% at tt and by less at the other corners. The model carries this as a share of the residue.
- The fitted memory (from the zero samples after each signal sample) is 0.8 to 2.0%. Read as the settle bench reads it, at 9.3 ns from the 1 V step, it is -1.5 to +2.4%, because that step has not settled at 9.3 ns. Without the comparator in the deck the 1 V step after a sample of the other sign read -483.3 mV at ss_cold, and with it (disabled) -488.1 mV.

## Not covered

The model's trim-code edge is one share for every code change, no settling depends on the code, and the model has no overshoot, no sampling bandwidth of the input network, and a slew rate that is fitted to the tails of steps of at most 0.5 V, which is not that of a full-scale step. Mismatch enters only through the draws of the yield record. The common-mode terms come from the DC deck and are not used by the calibration. Noise is a .noise estimate.

## With a calibration switch wired straight

A copy of spice/wg_sampler.spice under build/ had the n side's crossed calibration switch (xcal1n) on cal_n instead of cal_p, so that polarity 1 samples no calibration input. The model bench ran on it at tt through a copy of the configuration whose wg_sampler schematic points at that copy (`signoff sim build/model/wg_fault.toml model --corner tt --out build/model/fault_tt`).

| Figure | Sound sampler | Straight switch |
|---|---|---|
| transfer_cal | 0.9699 | 0.5012 |
| sampling_fit_rms_mv | 0.409 | 57.5 |
| Searches and code, model | 19, 19, 19 | 0, 0, 0 |
| Searches and code, transistors | 17, 18, 18 | 18, 0, 9 |
| Calibrated gain, transistors | 1.9954 | 2.0787 |
| model.gain_delta_pp | 0.044 | 10.97 |
| CPU, whole bench (s) | 364.7 | 326.3 |

The transistors' gain of 2.079 is outside the gain row's 1.97 to 2.03, and the model's fit of the calibration path halves while its rms rises to 57 mV.

The same patch is the planted fault tests/faults/sampler_cal_uncrossed.patch, now judged by the row gain_tt, because on the circuits with the n-diffusion vcmi reference its residue error at tt reads 19.2 mV, inside function_tt's 20 mV, while its gain reads 2.075 (doc/failures.md). On this record's circuits, in a copy of the project with the patch applied (`make build`, then `signoff sim signoff/wendel_gain.toml main --corner tt --out build/fault_tt`, about 5 minutes of one thread), both searches ended at 18 and 0, the final code was 9, main.gain read 2.079 to 2.080 and main.residue_err_mv 25.8 mV against the row's 20 mV, so function_tt and gain missed while output_cm, power and start-up were met.

## Code-edge share

In the first amplify phase after a code change, the switched gates pull the output common mode 30 to 55 mV further down than in a phase at a held code within about 2 ns. It then overshoots and is still up to 37 mV above the held phase's level at 9.3 ns (0.1 to 8.6 mV at ff). The differential output of that phase is still moving at 9.3 ns. Against the next sample of the same pair, at the same code held, it reads 0.05 to 0.57% low at tt, ss and ss_cold and 0.07 to 0.22% high at ff, with the largest change at the edge from 24 to 15. The calibration is made of such phases, because each trial after the first changes the code.

The model therefore scales the settled output of every phase whose code differs from the previous phase's by 1 + edge_share. The share is the least-squares ratio of the step deck's five code-edge samples (codes 17, 18, 20, 24 and 15 on channel 1, each the first after a change) to the fitted model's outputs at the same codes held. It is fitted at each corner from that corner's step deck, after the other fits.

The runs below are `signoff sim signoff/wendel_gain.toml model --corner C --out build/sim/edge_C` on commit bfa133b, the model against the whole circuit with wg_core extracted from its layout and every other block as its schematic. CPU is the sum of the bench's ngspice runs on a machine shared with other work, so it reads high.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| edge_share (%) | -0.144 | -0.300 | -0.134 | +0.110 |
| model.gain_delta_pp | 0.483 | 0.336 | 0.143 | 0.084 |
| model.gain_delta_pp without the share (commit 307988d) | 0.483 | 0.336 | 0.587 | 0.084 |
| Searches and code, model | 15, 15, 15 | 16, 15, 16 | 11, 11, 11 | 17, 17, 17 |
| Searches and code, transistors | 14, 14, 14 | 15, 15, 15 | 11, 11, 11 | 17, 17, 17 |
| Calibrated gain, model | 2.0050 | 1.9980 | 2.0149 | 1.9997 |
| Calibrated gain, transistors | 2.0147 | 2.0047 | 2.0120 | 2.0014 |
| Model gain at the transistors' code | 2.0146 | 2.0099 | 2.0149 | 1.9997 |
| CPU, whole bench (s) | 376.5 | 331.6 | 363.3 | 552.2 |

The share brings the model's code to the transistors' at ss_cold and changes no code at the other corners. At tt most of the calibration's first samples after a change read 0.23 to 0.43% below the model without the share, against the step deck's 0.14%. The calibration logic changes the code 0.6 to 0.8 ns after ph2 rises at tt, where the step deck's code sources start at 0.2 ns, and it does so with the comparator's front end on the residue. Its common-mode dip comes about 1 ns later than the step deck's. At ss the model's first trial of polarity 0, at code 16 and after no code change, reads -400.94 mV against a threshold of -400.85 mV, where the transistors' residue reads about -400.2 mV at the comparator's instant, so no code-edge term can move that search.

The share is a coarse description. In a trial copy of the step deck (not kept) whose calibration samples changed the code from 16 to 17 and back at tt, closing bit 0 read 0.10% low and opening it 0.28% high, while the signal-path edges read low whichever gates switch.
