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

## Attempts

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

None is taken. 26 um left both THD figures about 6 dB inside -40 dB and brought the crossing's output common mode and start-up inside their rows, but four untrimmed gains at ss_cold fell below the locked 1.91, because the higher S takes Vds from Min there. 25 um was not run through untrim, and at 0.494 V of S at ss_cold it sits between the two. A fix has to give the tail stack headroom at the hot, fast, low-supply end without raising S at ss_cold: a reference that rises with temperature, or a tail and cascode with a lower Vdsat.
