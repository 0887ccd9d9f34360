# wendel-gain datasheet

wendel-gain is a multiply-by-two residue amplifier in SKY130 (sky130A, 1.8 V devices) for the first stage of a 6-bit pipeline converter. Two time-interleaved sampling channels at 50 MS/s each share one local-feedback amplifier, so the residue output runs at 100 MS/s. The amplifier's gain 1 + RF/RD is trimmed after each reset, for the supply and temperature of that search, to 2 within 1.5% by a 5-bit successive-approximation search against a 200 mV calibration input and a 400 mV compare level. At the end of each amplify phase the residue is vod = -2 vid around 0.9 V, with 1 V peak-to-peak differential full scale into 500 fF per side.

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

Each channel samples its input on four 300 fF cap_mim_m3_1 units a side and hands the charge to the amplifier in the other phase, open loop, with no feedback capacitor. The amplifier inputs are not reset between the channels. Each channel carries two 9.5 fF capacitors that take the two inputs' voltages while it tracks and hand them to the opposite inputs while it amplifies, so the charge that the inputs' own capacitance keeps from the previous sample is cancelled. In the amplifier an nfet_01v8_lvt follower at fixed current copies each input onto RD, RF returns the same current from the output, and a class-A second stage drives the load, so the res_high_po ratio sets the gain. RF is a fixed section in parallel with five binary-weighted segments behind transmission gates, and a higher code lowers the gain. The comparator samples the residue at the end of the amplify phase and compares it with the DC compare level during the next phase. The calibration logic is rtl/wg_cal.sv, which the whole-circuit benches run through d_cosim with Verilator.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | Signal, 0.9 V common mode, 0.5 V peak-to-peak differential at the input for 1 V at the output; timing as Signal timing under Operating conditions |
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
| Signal timing | A channel's value starts to change 200 ps after that channel's phase rises at the pins and holds until 200 ps after the other phase rises, 0.7 ns after its own phase falls; the internal sampling edge follows the pin edge by 0.3 to 0.5 ns at ss (runs/clock_path.md), so a source stepped on the falling edge of the sampling phase can reach the sample |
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

The code holds for the supply and temperature at which the search ran. After either has moved, run the search again (assert and release reset, then raise start).

## Performance

Every row at every corner is in doc/performance.md, which `make plots` writes from the sign-off run's values. The figures there and in this datasheet come from the CI run on commit 3bee11d (`.ci/run` on a clean clone), in which wg_core is the netlist extracted from its layout (capacitance only) and every other block is its schematic, unless a sentence names a record. The settling rows compare a step's end of phase with the end of the same phase held about ten times longer; a 1 V step after a sample of the other sign also carries the one-sample memory, which its own row gives apart. The rows that are missed stand in `signoff/pending` with their reasons and the attempts made: the step's overshoot (3.6% at tt and 10.3% at ff against 2%), the output common mode at the first calibration trial at ss, ss_cold and ff with 1.62 V and 85 C (-6.1 to -6.2 mV against 5 mV), the core step at code 0 at ss and ss_cold (8.6 and 9.0 mV against 4 mV), and the 100 MHz mode. At ff with 1.62 V and 85 C, THD reads -52.2 dB, the output common mode 0.880 to 0.897 V and the start-up 19.3 ns, all inside their rows.

Over 20 fixed-seed mismatch samples at ss with calibration (`make calibration-mismatch`, runs/calibration_mismatch_ss.md, outside CI, on the circuits of commit 3118e8b, extracted core) every calibrated gain lies within 1.9925 to 2.0067, and both searches of every sample end inside codes 4 to 21. With -250 mV held on the signal input during calibration (runs/calibration_signal_input.md) the searches end on the idle input's codes at ss, ss_cold and ff, and one code lower at tt (15 against 16, gain 2.0099 against 2.0018), inside 1.97 to 2.03 everywhere.

## Stability at the slow corner

| Loop | ss | ss_cold | Bench |
|---|---|---|---|
| Local loop, whole circuit, deg | 84.2 | 87.0 | stab |
| Local loop, core alone, deg | 82.4 | 85.6 | stab of signoff/wg_core.toml |
| CM loop, deg | 91.5 | 76.7 | stab |
| CM loop DC gain | -14.3 | -16.8 | stab |

## Model

python/wgain/model.py describes the amplifier by its equations: the gain against code from RD, RF's fixed part, the five trim segments and the conductance at S with the follower's transfer, the second- and third-order terms, the input common-mode terms, slew and linear settling, each sampling path's transfer and the one-sample memory, the comparator's threshold in each polarity, and the input-referred noise. It runs the same search and averaging as rtl/wg_cal.sv. The model bench fits it at each corner from its own block runs (the core's DC gain at all 32 codes, .noise, the comparator's thresholds, a sampling and step run, and a reduced whole-circuit calibration that it compares with), so no figure is carried over from another bench. The figures of this section come from the model bench of the CI run on commit 3bee11d.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Calibrated gain, model / transistors | 2.0028 / 2.0015 | 2.0005 / 2.0012 | 2.0029 / 2.0084 | 2.0030 / 2.0046 |
| Final code, model / transistors | 16 / 16 | 15 / 14 | 13 / 12 | 17 / 17 |
| RD and RF fixed part (kohm) | 6.17, 7.93 | 7.19, 9.24 | 6.81, 8.76 | 5.17, 6.64 |
| DC gain at codes 0, 16 and 31 | 2.298, 2.128, 2.005 | 2.277, 2.108, 1.985 | 2.272, 2.101, 1.976 | 2.308, 2.140, 2.016 |
| One-sample memory, fitted (%) | -0.04 | -0.40 | -2.10 | 0.27 |
| Gain change for +50 mV of input common mode (%) | -0.34 | -0.87 | -0.72 | -0.32 |

The fitted memory at ss_cold, -2.10%, is far from the settle bench's 2.25 mV for a 1 V step (about 0.2%), and the cause has not been traced (`signoff/pending`, model_memory_ss_cold). Over 1000 fixed-seed model draws of mismatch (core gain, output offset and comparator offset, with the sigmas that `make model-sigmas` takes from runs/core_mismatch.md and runs/comparator_offset.md), no part at any corner ends outside 2 +-1.5%, and 0, 0, 1 and 5 searches of 1000 reach code 0 or 31 at tt, ss, ss_cold and ff (runs/model_yield.md, model records on the circuits of commit 3118e8b). The model's 1024-point spectra read -67.0 (tt), -59.7 (ss), -42.2 (ss_cold) and -66.0 dB (ff) of THD (runs/model_spectrum.md); at ss_cold the settling model, and not the circuit, sets that figure (`signoff/pending`, model_settling).

## Noise

Noise is a .noise estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The model bench runs .noise on the core at code 16 and on a sampling channel while it tracks. Referred to the amplifier input, the core gives 561 uV rms at tt, 583 uV at ss, 519 uV at ss_cold and 531 uV at ff, and the sampler's tracking noise is 77, 79, 62 and 72 uV rms (about kT/C of 1.2 pF a side), from the model bench of the CI run on commit 3bee11d. The resistors make about 5% of the core's noise. At the output the core's noise is about 1.1 mV rms, against the 15.6 mV step of a 6-bit converter at 1 V full scale.

## Power and area

The whole circuit draws 2.95 mW at tt (1.8 V, 27 C) with 50 MHz phases and 3.34 mW with 100 MHz phases, calibrated and amplifying (CI run on commit 3bee11d). The drawn core, wg_core, is 218 by 220 um (45,801 um2), drawn by layout/wg_core.tcl from the kit's generators, with zero DRC errors in the kit's KLayout deck and in Magic's rules and an LVS match.

![Layout of wg_core](layout.png)

## Curves

The curves are drawn by doc/plots.py (`make plots RUN=FOLDER SOURCE=TEXT`) from the run folders of the CI run on commit 3bee11d, its model bench folders included. The PNG files and doc/performance.md are generated and are kept beside their generator.

DC gain at +-200 mV against code at every corner, transistors (the model bench's DC run on the extracted core) and the fitted model. The band is 2 +-1.5%.

![Gain against code](gain_code.png)

Residue error after calibration over the main staircase at tt (extracted core). Each level is visited after the opposite full-scale level and after zero, so the spread at one input is the one-sample memory.

![Residue error against input at tt](residue_tt.png)

The whole 1 V step after a full-scale sample of the other sign at ss, from 1 ns before the amplify phase starts to its end, against the end of the same phase held, with its peak marked (settle bench, extracted core).

![Settling of the 1 V step at ss](settling_ss.png)

Output spectrum of the 64-point interleaved thd record at tt (extracted core) beside the model's 1024-point record at tt, each relative to its own fundamental. The model's record carries the .noise estimate as random input noise, which sets its floor, and the transistor record carries none.

![Output spectrum at tt](spectrum_tt.png)
