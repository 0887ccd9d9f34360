# wendel-gain datasheet

wendel-gain is a multiply-by-two residue amplifier in SKY130 (sky130A, 1.8 V devices) for the first stage of a 6-bit pipeline converter. Two time-interleaved sampling channels at 50 MS/s each share one local-feedback amplifier, so the residue output runs at 100 MS/s. The amplifier's gain 1 + RF/RD is trimmed once after reset to 2 within 1.5% by a 5-bit successive-approximation search against a 200 mV calibration input and a 400 mV compare level. At the end of each amplify phase the residue is vod = -2 vid around 0.9 V, with 1 V peak-to-peak differential full scale into 500 fF per side.

## Block diagram

```
 inp,inn --+--> wg_sampler ch1 --+                     +--> outp,outn
 cal_p,n --+--> wg_sampler ch2 --+--> wg_core ---------+
 vcm ------'        ^            |  amplifier, RD,     |
                    |            |  RF trim, SC CMFB   +--> wg_comparator <-- cmp_p,n
 ph1,ph2 --> wg_clkgen ----------+        ^                       |
 ibias ----> wg_bias (vcmi, mirrors) -----'                       v
 start,reset ----------------------------------> wg_cal (SystemVerilog) --> code[4:0], done
```

Each channel samples its input on four 300 fF cap_mim_m3_1 units a side and hands the charge to the amplifier in the other phase, open loop, with no feedback capacitor. In the amplifier an nfet_01v8_lvt follower at fixed current copies each input onto RD, RF returns the same current from the output, and a class-A second stage drives the load, so the res_high_po ratio sets the gain. RF is a fixed section in parallel with five binary-weighted segments behind transmission gates, and a higher code lowers the gain. The comparator samples the residue at the end of the amplify phase and compares it with the DC compare level during the next phase. The calibration logic is rtl/wg_cal.sv, which the whole-circuit benches run through d_cosim with Verilator.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | Signal, 0.9 V common mode, 0.5 V peak-to-peak differential at the input for 1 V at the output |
| vcm | input | 0.9 V common-mode reference |
| cal_p, cal_n | input | Calibration input, 1.0 V and 0.8 V (200 mV differential) |
| cmp_p, cmp_n | input | Compare level, 1.1 V and 0.7 V (400 mV differential) |
| ibias | input | 20 uA sourced into the pin |
| ph1, ph2 | input | Non-overlapping phases; ph1 samples on channel 1 and amplifies channel 2 |
| start | input | A rising level starts calibration; it is synchronised inside |
| reset | input | Active high, asynchronous assert, synchronous release; sets code 16 and clears done |
| outp, outn | output | Residue, valid at the end of each amplify phase |
| code4 to code0 | output | Trim code, held until reset |
| done | output | Calibration finished |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Phases | 50 MHz, 100 ps edges from 50 ohm, 0.5 ns non-overlap at mid-swing |
| Signal source | 200 ohm a side, 200 ps edges |
| Load | 500 fF per output |
| References | vcm through 100 ohm, cal_p, cal_n, cmp_p and cmp_n through 200 ohm |

The sign-off corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C, resistors and capacitors high), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, -40 C, resistors and capacitors low).

## Calibration sequence

You assert reset while the supply ramps, release it, and raise start. start may follow the release of reset at once, because the logic waits on its own for the bias and the output common mode to settle. The logic runs on ph2.

| Step | Clock periods |
|---|---|
| Synchronise start, leave IDLE | 3 |
| Wait for the bias (SETTLE) | 24 |
| Select the calibration input, polarity 0, drop the first decision | 1 |
| Search in polarity 0, trial bits 16, 8, 4, 2, 1 | 5 |
| Swap the polarity, drop one decision | 1 |
| Search in polarity 1 | 5 |
| Hold (code_a + code_b + 1) >> 1 and assert done | |

In polarity 0 the sampler takes cal_p on the p side (vid = +200 mV, ideal vod = -400 mV) and the comparator's reference is -400 mV. In polarity 1 both are swapped, and averaging the two codes cancels the comparator's and the amplifier's offset to first order. Channel 2 samples zero during calibration, so each calibration sample follows a zero sample, as an unrelated pipeline sample would. In the whole-circuit benches (start 20 ns after reset falls) done rises 790.5 to 790.8 ns after start at every corner (39.5 periods). The comparator clock is off outside calibration and its front end leaves the residue, so it adds no kickback in normal operation.

## Performance

The core has since been reworked (CF across RF, I1 at 100 uA, Cc 8 x 8 um, the strap-joined array, the faster clock path), and its figures from the CI run on commit 7bc5395 are in the README's results. The tables, model figures and curves of this datasheet are not yet redrawn and still describe the former core: every figure below comes from the sign-off run of `.ci/run` on commit 306f288 (the run on f3f358d gave the same figures) (`signoff run signoff/wendel_gain.toml` and `signoff run signoff/wg_core.toml`) unless the Run column names another. In the whole-circuit benches wg_core is the netlist extracted from its layout (capacitance only) and every other block is its schematic. The source column says extracted where the drawn core's extraction carries the figure.

| Row | Limit | tt | ss | ss_cold | ff | Bench | Source |
|---|---|---|---|---|---|---|---|
| Gain after trim, each channel | 1.97 to 2.03 | 1.995 | 1.999 | 1.999 | 2.013 | main | extracted core |
| Residue error against -2 vid over a full-scale staircase, mV | at most 20 | 6.11 | 2.98 | 8.58 | 13.6 | main | extracted core |
| Output common mode, V | 0.85 to 0.95 | 0.900 to 0.919 | 0.897 to 0.930 | 0.898 to 0.922 | 0.901 to 0.908 | main | extracted core |
| Power, calibrated and amplifying, mW | at most 8 | 2.79 | 2.37 | 2.39 | 3.28 | main | extracted core |
| Start-up to output common mode within 50 mV, ns | at most 1000 | 59 | 109 | 169 | 19 | main | extracted core |
| THD at bin 29 of a 64-point interleaved record, 250 mV peak input, dB | at most -40 | -53.4 | -57.1 | -57.6 | -60.2 | thd | extracted core |
| Settling error after a 1 V step, 50 MHz phases, mV | at most 8 | | 16.9 (missed) | 1.13 | | settle | extracted core |
| Settling error, 100 MHz phases, mV (stretch) | at most 8 | 140.5 (missed) | | | | settle | extracted core |
| Untrimmed gain at code 16, 20 mismatch samples | 1.91 to 2.09 | | 1.987 to 2.009 | 1.940 to 1.988 | | untrim | schematic |
| Local loop phase margin, deg | at least 45 | 90.6 | 95.4 | 99.7 | 86.6 | stab | extracted core |
| CM loop phase margin, deg | at least 45 | 104 | 92.7 | 77.4 | 126 | stab | extracted core |
| Local loop phase margin of the core alone, deg | at least 45 | 88.2 | 92.2 | 95.9 | 85.0 | stab (wg_core) | extracted |
| Model against transistors, calibrated gain, pp | at most 0.6 | 0.044 | 0.166 | 0.080 | 0.037 | model | model against extracted core |
| Logic bench, failed checks / checks | 0 / at least 200 | 0 / 949 | | | | logic | RTL |
| Unknown output bits after reset | 0 | 0 | | | | reset | RTL, Icarus |
| Setup / hold slack, slow and fast libraries, 5% derate, ns | at least 0 | 0.450 / 0.155 | | | | flow | gate netlist |
| Detailed-route violations | 0 | 0 | | | | flow | gate netlist |
| Comparator, wrong decisions of 20 at 1 mV either side of both levels | 0 | 0 | 0 | 0 | 0 | cmp | schematic |
| Comparator resolve margin, ns | at least 0 | 1.80 | 1.12 | 1.33 | 2.31 | cmp | schematic |
| Gain drift over the main record, % | at most 0.2 | 0.035 | 0.031 | 0.018 | 0.016 | main | extracted core |
| One-sample memory for a 1 V step, mV | at most 10 | 14.5 (missed) | 14.0 (missed) | 14.4 (missed) | 15.7 (missed) | settle | extracted core |

The power at ss, ss_cold and ff is printed by the same main runs but is judged at tt only. The rows that are missed stand in `signoff/pending` with their reasons and the attempts made. Over 20 fixed-seed mismatch samples at ss with calibration (`make calibration-mismatch`, runs/calibration_mismatch_ss.md, outside CI) every calibrated gain lies within 1.976 to 2.015, but in 3 samples one of the two searches ends at code 31, so the combined offset is not yet inside the trim range's margin.

The gain at bin 29 of the thd record, where each sample follows an unrelated one, reads 1.967 (tt), 1.986 (ss), 1.952 (ss_cold) and 1.962 (ff) against the calibration-level gains above. The difference is mostly the one-sample memory.

## Stability at the slow corner

| Loop | ss | ss_cold | Bench |
|---|---|---|---|
| Local loop, whole circuit, deg | 95.4 | 99.7 | stab |
| Local loop, core alone, deg | 92.2 | 95.9 | stab of signoff/wg_core.toml |
| CM loop, deg | 92.7 | 77.4 | stab |
| CM loop DC gain | -13.0 | -15.1 | stab |

## Model

python/wgain/model.py describes the amplifier by its equations: the gain against code from RD, RF's fixed part, the five trim segments and the conductance at S with the follower's transfer, the second- and third-order terms, the input common-mode terms, slew and linear settling, each sampling path's transfer and the one-sample memory, the comparator's threshold in each polarity, and the input-referred noise. It runs the same search and averaging as rtl/wg_cal.sv. The model bench fits it at each corner from its own block runs (the core's DC gain at all 32 codes, .noise, the comparator's thresholds, a sampling and step run, and a reduced whole-circuit calibration that it compares with), so no figure is carried over from another bench. The figures of this section come from the model bench runs recorded in runs/model_bench.md, on the same circuits as commit 8542829; the sign-off runs on commits f3f358d and 306f288 printed the same agreement and codes.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Calibrated gain, model / transistors | 1.9963 / 1.9954 | 1.9956 / 1.9989 | 2.0005 / 1.9989 | 2.0139 / 2.0131 |
| Final code, model / transistors | 19 / 18 | 19 / 19 | 15 / 14 | 15 / 15 |
| RD and RF fixed part (kohm) | 6.17, 7.93 | 7.19, 9.24 | 6.81, 8.76 | 5.17, 6.64 |
| DC gain at codes 0, 16 and 31 | 2.258, 2.084, 1.960 | 2.246, 2.071, 1.946 | 2.236, 2.060, 1.934 | 2.262, 2.091, 1.968 |
| One-sample memory, fitted (%) | 1.00 | 0.77 | 1.37 | 2.01 |
| Gain change for +50 mV of input common mode (%) | -0.13 | -0.32 | -0.61 | -0.14 |

Over 1000 fixed-seed model draws of mismatch (core gain, output offset and comparator offset, with the sigmas of the block mismatch records), no part at tt or ff and one part in 1000 at ss and at ss_cold ends outside 2 +-1.5%, while 82 of 1000 searches at ss reach code 0 or 31 (runs/model_yield.md, figures of the model). The model's 1024-point spectrum (runs/model_spectrum.md) reads -70.8 dB of THD at tt and -70.6 dB at ff. At ss its fitted slew rate cannot settle a full-scale step, so its -23.9 dB there describes the model and not the circuit, whose thd bench reads -57.1 dB.

## Noise

Noise is a .noise estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The model bench runs .noise on the core at code 16 and on a sampling channel while it tracks. Referred to the amplifier input, the core gives 446 uV rms at tt, 462 uV at ss, 407 uV at ss_cold and 423 uV at ff, and the sampler's tracking noise is 77, 79, 62 and 72 uV rms (about kT/C of 1.2 pF a side). The resistors make about 6% of the core's output noise. At the output the core's noise is about 0.9 mV rms, against the 15.6 mV step of a 6-bit converter at 1 V full scale.

## Power and area

The whole circuit draws 2.98 mW at tt (1.8 V, 27 C) with 50 MHz phases and 3.37 mW with 100 MHz phases, calibrated and amplifying (CI run on commit 7bc5395). The drawn core, wg_core, is 218 by 220 um (45,801 um2), drawn by layout/wg_core.tcl from the kit's generators, with zero DRC errors in the kit's KLayout deck and in Magic's rules and an LVS match.

![Layout of wg_core](layout.png)

## Curves

The curves are drawn by doc/plots.py (`make plots RUN=FOLDER`) from the run folders of the sign-off run on commit 8542829 (main, thd and settle, whose figures the runs on commits f3f358d and 306f288 repeat) and of the model bench runs recorded in runs/model_bench.md (model, whose figures the same sign-off run repeats). The PNG files are generated and are kept beside their generator.

DC gain at +-200 mV against code at every corner, transistors (the model bench's DC run on the extracted core) and the fitted model. The band is 2 +-1.5%.

![Gain against code](gain_code.png)

Residue error after calibration over the main staircase at tt (extracted core). Each level is visited after the opposite full-scale level and after zero, so the spread at one input is the one-sample memory.

![Residue error against input at tt](residue_tt.png)

The 1 V step after a full-scale sample of the other sign at ss, against the end of the same phase held (settle bench, extracted core).

![Settling of the 1 V step at ss](settling_ss.png)

Output spectrum of the 64-point interleaved thd record at tt (extracted core) beside the model's 1024-point record at tt, each relative to its own fundamental. The model's record carries the .noise estimate as random input noise, which sets its floor, and the transistor record carries none.

![Output spectrum at tt](spectrum_tt.png)
