# Tail headroom at ff, 1.62 V and 85 C

The core's node S sits at vcmi less Min's Vgs, and wg_bias sets vcmi as a replica of Min's Vgs at 20 uA plus 20 uA through a res_high_po resistor, so S follows that resistor. With fast transistors, low resistors, the low supply and 85 C, S fell to 0.373 V, and the tail I2 and its cascode, which share it, sat at the edge of saturation. Their output conductance adds to 1/RD, so the gain rose with it (2.234 at code 16 against 2.127 at tt) and moved with the signal, which gave a cubic term and THD of -38.34 dB.

## Operating point before

`signoff sim benches/crossings/crossings.toml core_dc --corner ff_hot_low --schematic --out build/h21/cdc_ffhl_sch`, then the same deck with an `op` and the devices' own figures printed (build/h21/cdc_ffhl_sch/spec/core_dc/ff_hot_low/op.sp), ngspice 45 on one thread.

| Figure | Value |
|---|---|
| vcmi, S, tail drain tp | 1.043 V, 0.373 V, 0.189 V |
| Tail xm2p (nfet_01v8 104/2): Vds, Vdsat, gds | 0.189 V, 0.180 V, 176 uS |
| Cascode xm2cp (nfet_01v8_lvt 65/1): Vds, Vdsat, gm, gds | 0.184 V, 0.158 V, 1.81 mS, 168 uS |
| Conductance the stack puts on S, gm ro ro | about 1/61 kOhm |

## Attempt 1: a longer res_high_po reference

Each is a design copy of spice/wg_bias.spice under build/h21 with the resistor's length changed, run as the product's decks with that copy in place of wg_bias (build/h21/a1.toml for 26 um, a2.toml for 25 um). core_dc runs are the schematic core; thd, settle and main runs are the extracted core, with `signoff sim build/h21/aN.toml BENCH --corner C --out build/h21/aN_BENCH_C`.

core_dc, schematic core: gain change for +50 mV of input common mode (%), and S (V).

| Resistor | tt | ss | ss_cold | ff | ff, 1.62 V, 85 C | ss, low R and C |
|---|---|---|---|---|---|---|
| 23 um (kept) | -0.74, 0.443 | -1.30, 0.464 | -0.73, 0.458 | -0.73, 0.399 | -7.38, 0.373 | -14.06, 0.343 |
| 25 um | -0.30, 0.482 | -0.81, 0.497 | -1.15, 0.494 | -0.28, 0.434 | -3.72, 0.407 | -8.38, 0.376 |
| 26 um | -0.22, 0.502 | -0.74, 0.512 | -1.55, 0.511 | -0.19, 0.452 | -2.56, 0.424 | -6.28, 0.391 |
| 29 um | -0.13, 0.561 | -0.81, 0.550 | -3.55, 0.555 | -0.09, 0.504 | -0.84, 0.473 | -2.50, 0.436 |
| 32 um | | | | | -0.40, 0.518 | |

Higher S gives the tail stack its headroom at the fast, hot, low-supply crossing but takes Vds from Min at ss_cold, where the drain D sits at 0.84 V, so the ss_cold term grows.

Whole circuit, extracted core:

| Figure | 23 um (kept) | 25 um | 26 um |
|---|---|---|---|
| THD at ff, 1.62 V, 85 C (thd), dB | -38.34 | -44.39 | -46.03 |
| THD at ss_cold (thd), dB | | -48.65 | -45.61 |
| THD at ff and ss (thd), dB | -77.50 (ff) | -73.00 (ff) | -72.58 (ff), -69.16 (ss) |
| Settling against the same phase held at ss_cold (settle), mV | 3.71 | 5.00 | 6.75 |
| Settling at ss (settle), mV | 1.79 | | 1.48 |
| Output common mode at ff, 1.62 V, 85 C (main), V | 0.842 to 0.896 | | 0.868 to 0.894 |
| Start-up at ff, 1.62 V, 85 C (main), ns | 1299 | | 19.3 |
| Residue error at ff, 1.62 V, 85 C (main), mV | 10.75 | | 5.30 |
| Output common mode at the first trial at ff, 1.62 V, 85 C (main), mV | -6.52 | | -6.52 |
| Gain after trim, tt / ss / ss_cold / ff (main) | | | 2.0004 / 2.0059 / 2.0074 / 2.0034 |
| Untrimmed gain at ss_cold, 40 values (untrim, 20 mismatch samples), V/V | 1.947 to 1.986 | | 1.889 to 1.969 |

The 23 um figures are those of the circuits with the memory cancellation (runs/memory_cancel.md and `signoff sim signoff/wendel_gain.toml thd --corner ff --out build/h21/thd_ff`). The 26 um untrim figure comes from the sign-off run of `.ci/run` on a clean clone of commit fb91c75, whose other benches were cut short by time-outs on a loaded machine.

Not taken. 26 um left both THD figures about 6 dB inside -40 dB and brought the crossing's output common mode and start-up inside their rows, but four untrimmed gains at ss_cold fell below the locked 1.91, because the higher S takes Vds from Min there. 25 um was not run through untrim, and at 0.494 V of S at ss_cold it sits between the two. A fix has to give the tail stack headroom at the hot, fast, low-supply end without raising S at ss_cold.

## Attempt 2: an n-diffusion reference

The res_high_po body rises 0.051%/K and spreads about +-15% with the resistor corner. The kit's n-diffusion resistor (res_generic_nd) rises 0.142%/K and spreads +-10%. Both go the right way: S should rise hot and with low resistors, where the tail stack runs out of room, and fall cold with high resistors, where Min runs out of Vds. The reference became res_generic_nd of 1 um by L, in design copies of wg_bias under build/h21b (build/h21b/nL.toml, and nLx.toml for the crossings), run with `signoff sim build/h21b/nLx.toml core_dc --corner C --schematic --out build/h21b/cdc_nL_C`.

core_dc, schematic core: gain change for +50 mV of input common mode (%), and S (V).

| Resistor | tt | ss | ss_cold | ff | ff, 1.62 V, 85 C | ss, low R and C |
|---|---|---|---|---|---|---|
| res_high_po 0.35/23 (before) | -0.74, 0.443 | -1.31, 0.463 | -0.70, 0.455 | -0.68, 0.403 | -7.18, 0.375 | -14.28, 0.342 |
| res_generic_nd 1/200 | -0.84, 0.438 | -1.37, 0.460 | -0.96, 0.400 | -0.81, 0.397 | -2.85, 0.420 | -8.44, 0.375 |
| res_generic_nd 1/220 (taken) | -0.29, 0.485 | -0.78, 0.500 | -0.66, 0.442 | -0.26, 0.439 | -1.05, 0.463 | -3.87, 0.415 |
| res_generic_nd 1/240 | -0.16, 0.532 | -0.72, 0.533 | -0.93, 0.482 | -0.12, 0.480 | -0.48, 0.505 | -1.75, 0.452 |

The first row reruns the kept circuit of commit 2ba22e8 in the same way. The 23 um row of the first table differs from it by up to 0.2 points and 4 mV, and the runs behind that row are no longer at hand. With 1/220, S at ss_cold sits 13 mV lower than before and 88 mV higher at the crossing. The ss_cold term is at its least near 0.44 V, since lower S squeezes the tail there too (1/200).

Operating point at ff, 1.62 V and 85 C with 1/220, by the op deck above with the copy's resistor (build/h21/op_n220):

| Figure | Before | 1/220 |
|---|---|---|
| vcmi, S, tail drain tp | 1.043 V, 0.373 V, 0.189 V | 1.131 V, 0.461 V, 0.198 V |
| Tail xm2p: Vds, Vdsat, gds | 0.189 V, 0.180 V, 176 uS | 0.198 V, 0.173 V, 121 uS |
| Cascode xm2cp: Vds, Vdsat, gds | 0.184 V, 0.158 V, 168 uS | 0.263 V, 0.151 V, 47 uS |
| Conductance the stack puts on S | about 1/61 kOhm | about 1/320 kOhm |

Whole circuit with 1/220, extracted core, `signoff sim build/h21b/n220.toml BENCH --corner C --out build/h21b/n220_BENCH_C`. The 23 um column is the kept circuit, from the CI run on commit 3780879.

| Figure | 23 um res_high_po | 1/220 res_generic_nd |
|---|---|---|
| THD at ff, 1.62 V, 85 C (thd), dB | -38.34 | -52.22 |
| THD, tt / ss / ss_cold / ff (thd), dB | -69.1 / -55.7 / -55.7 / -77.5 | -76.29 / -80.57 / -58.73 / -72.82 |
| Output common mode at ff, 1.62 V, 85 C (main), V | 0.842 to 0.896 | 0.880 to 0.897 |
| Start-up at ff, 1.62 V, 85 C (main), ns | 1299 | 19.3 |
| Residue error at ff, 1.62 V, 85 C (main), mV | 10.7 | 2.11 |
| Held-input gain at ff, 1.62 V, 85 C (main) | 2.006 | 1.991 |
| Output common mode at the first trial at ff, 1.62 V, 85 C (main), mV | -6.52 | -6.02 |
| Gain after trim, tt / ss / ss_cold / ff (main) | 2.0067 / 1.9970 / 2.0042 / 2.0005 | 2.0018 / 2.0013 / 2.0086 / 2.0047 |
| Held-input gain, tt / ss / ss_cold / ff (main) | 2.0091 / 1.9889 / 2.0066 / 2.0055 | 2.0035 / 1.9940 / 2.0104 / 2.0094 |
| Output common mode at the first trial, tt / ss / ss_cold / ff (main), mV | -3.51 / -6.65 / -5.93 / +2.28 | -2.64 / -6.15 / -6.22 / +1.79 |
| Settling against the same phase held, ss / ss_cold (settle), mV | 1.79 / 3.71 | 1.91 / 3.58 |
| Overshoot, tt / ss / ss_cold / ff (settle), % | 4.62 / 1.18 / 0 / 12.13 | 3.57 / 1.33 / 0 / 10.28 |
| Memory, tt / ss / ss_cold / ff (settle), mV | 1.06 / 2.39 / 1.92 / 1.36 | 0.96 / 1.92 / 2.25 / 1.42 |
| Untrimmed gain, ss / ss_cold, 40 values each (untrim, 20 mismatch samples) | 1.984 to 2.020 / 1.947 to 1.986 | 1.971 to 1.995 / 1.957 to 1.988 |
| Local and CM phase margin, ss / ss_cold (stab), deg | 84.3, 94.5 / 87.0, 75.9 | 84.2, 91.5 / 87.0, 76.7 |
| Step error at code 0, ss / ss_cold (core_step), mV | 6.17 / 9.37 | 8.59 / 9.00 |
| Step error at code 31, ss / ss_cold (core_step), mV | 0.58 / 0.57 | 0.81 / 0.76 |

Taken. THD at the crossing sits 12 dB inside its row, and the crossing's output common mode, start-up and residue now hold as well. The untrimmed gain at ss_cold keeps its margin. The step error at code 0 and ss, a row already missed, grew by 2.4 mV.

The first untrim run of 1/220 at ss_cold stopped in 2 of its 20 samples with a time step too small. The bench tied its constant controls to the rails through sky130_fd_sc_hd__conb_1, whose 45 nm poly strap carries a mismatch sigma of about 80% in the kit's models (0.12 over the square root of its area). Samples 18 and 20 drew a negative strap, and the lo net rang at the time step's rate until it passed 34 V and 177 V. Every change to the netlist reorders the draws, so the earlier circuit's seeds had simply missed it. The bench now drives those controls from two sky130_fd_sc_hd__buf_2 at the rails, and the untrim figures above are from that bench.
