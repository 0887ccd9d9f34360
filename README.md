# wendel-gain

wendel-gain is a self-calibrating multiply-by-two residue amplifier in SKY130, for the first stage of a 6-bit pipeline converter. Two time-interleaved sampling channels at 50 MS/s each share one local-feedback amplifier, whose gain 1 + RF/RD is trimmed to 2 within 1.5% by a 5-bit successive-approximation search in SystemVerilog. The residue ends each amplify phase at vod = -2 vid around 0.9 V, with 1 V peak-to-peak differential full scale into 500 fF per side.

```
 inp,inn --+--> wg_sampler ch1 --+                     +--> outp,outn
 cal_p,n --+--> wg_sampler ch2 --+--> wg_core ---------+
 vcm ------'        ^            |  amplifier, RD,     |
                    |            |  RF trim, SC CMFB   +--> wg_comparator <-- cmp_p,n
 ph1,ph2 --> wg_clkgen ----------+        ^                       |
 ibias ----> wg_bias (vcmi, mirrors) -----'                       v
 start,reset ----------------------------------> wg_logic (wg_cal.sv in d_cosim) --> code[4:0], done
```

The amplifier is open loop towards the sampling capacitors and closes only a local loop: an nfet_01v8_lvt follower at fixed current copies each input onto RD, and RF returns the same current from the output, so the differential gain is 1 + RF/RD. The amplifier inputs are not reset between the channels; each channel carries two small capacitors that take both inputs' voltages while it tracks and hand them over crossed while it amplifies, which cancels the charge the inputs keep from the previous sample. RF is a fixed res_high_po section in parallel with five binary-weighted segments, each behind a transmission gate, and a higher code lowers the gain. After reset and a rising start, the search runs once with each polarity of the 200 mV calibration input and the 400 mV compare level, and the final code (code_a + code_b + 1) >> 1 is held with done until reset.

![Layout of wg_core, drawn by layout/wg_core.tcl](doc/layout.png)

The datasheet, doc/datasheet.md, gives the ports, the operating conditions, the calibration sequence and every row at every corner with the run that made it.

The drawn core (amplifier, RD, the switched RF array and the CMFB capacitors) is 218 by 220 um. Each side's RD and RF units fill their own half of a two-row array, joined unit to unit by met1 straps, with a dummy at each end of both rows, the halves of the amplifier are mirrored about the centre with the tail and I1 devices in ABBA order, and every whole-circuit bench simulates the core as extracted from this layout (capacitance only).

## Results

The figures below come from `.ci/run` (which calls `make test`) on a clean clone of commit 3bee11d beside the shared lock folder, with an empty HOME, on a machine that ran nothing else; the run on commit e484cec, with the same circuits, printed the same figures. Every whole-circuit bench simulates wg_core as extracted from its layout (capacitance only) and every other block as its schematic, in ngspice 45 with the kit's models and fixed seeds. doc/performance.md holds every row at every corner of this run. Every row of wendel_gain that is missed stands in `signoff/pending` with its reason and attempts, which CI prints, and wg_core signs off.

| Row | Limit | tt | ss | ss_cold | ff | Status |
|---|---|---|---|---|---|---|
| Gain after trim, each channel, after a zero sample (main) | 1.97 to 2.03 | 2.0015 to 2.0018 | 2.0011 to 2.0013 | 2.0083 to 2.0087 | 2.0046 to 2.0047 | met |
| Gain after trim for a held input, each channel (main) | 1.97 to 2.03 | 2.0035 | 1.9940 | 2.0103 to 2.0104 | 2.0094 | met |
| Residue error over the staircase, mV (main) | at most 20 | 0.80 | 2.63 | 2.24 | 2.43 | met |
| Output common mode, V (main) | 0.85 to 0.95 | 0.900 to 0.905 | 0.898 to 0.908 | 0.894 to 0.904 | 0.894 to 0.901 | met |
| Power, mW (main) | at most 8 | 2.95 | | | | met |
| Start-up, ns (main) | at most 1000 | 69 | 119 | 169 | 19 | met |
| THD, dB (thd) | at most -40 | -76.3 | -80.6 | -58.7 | -72.8 | met |
| Settling error against the same phase held, mV (settle, 50 MHz) | at most 8 | | 1.91 | 3.58 | | met |
| One-sample memory, mV for a 1 V step (settle) | at most 10 | 0.96 | 1.92 | 2.25 | 1.42 | met |
| Untrimmed gain, 20 mismatch samples (untrim) | 1.91 to 2.09 | | 1.971 to 1.995 | 1.957 to 1.988 | | met |
| Local loop phase margin, deg (stab, whole circuit) | at least 45 | 79.1 | 84.2 | 87.0 | 74.8 | met |
| CM loop phase margin, deg (stab) | at least 45 | 97.9 | 91.5 | 76.7 | 111.3 | met |
| Model against transistors, calibrated gain, pp (model) | at most 0.6 | 0.067 | 0.037 | 0.272 | 0.078 | met |
| Settling error against the same phase held, mV (settle, 100 MHz, stretch) | at most 8 | 119.2 | | | | missed, gates nothing |

At ff with 1.62 V and 85 C, THD reads -52.2 dB, the output common mode 0.880 to 0.897 V, the start-up 19.3 ns, the residue error 2.11 mV and the held-input gain 1.991, all met. Rows of the project's own that are missed:

| Row | Limit | tt | ss | ss_cold | ff | ff, 1.62 V, 85 C |
|---|---|---|---|---|---|---|
| Peak overshoot of the 1 V step, % of the step (settle) | at most 2 | 3.57 | 1.33 | 0 | 10.28 | |
| Output common mode at the first trial, mV from settled (main) | -5 to 5 | -2.64 | -6.15 | -6.22 | 1.79 | -6.02 |
| Core step at code 0, mV (core_step) | at most 4 | | 8.59 | 9.00 | | |
| Gain of the pairs, calibrated with 100 MHz phases (settle) | 1.97 to 2.03 | 2.117 to 2.118 | | | | |

vcmi at the first trial reads within 1 mV of its settled value everywhere. The cmp rows read no wrong decision at 50 and 100 MHz at every corner, with a resolve margin of at least 0.20 ns (ss, 100 MHz). The drawn core is 218 by 220 um (45,801 um2) and passes DRC in both decks and LVS. Calibrated codes at 50 MHz are 16 (tt), 14 (ss), 12 (ss_cold), 17 (ff) and 14 at ff with 1.62 V and 85 C, with code_a equal to code_b, since these runs carry no mismatch.

The 1 V step overshoots because the amplifier input goes past its own top plate: Min's gate charge returns through the amplify switch while S catches up, and the divider's drawn capacitance on S stands against CF. The attempts are in runs/step_overshoot.md, and none is taken.

Records made outside CI on these circuits (commit 3118e8b): calibration over 20 mismatch samples at ss ends within 1.9925 to 2.0067 (runs/calibration_mismatch_ss.md); the model's yield over 1000 draws puts no part outside 2 +-1.5% at any corner, with 0, 0, 1 and 5 searches at code 0 or 31 (runs/model_yield.md); the crossings record (runs/crossings.md) and the 100 MHz settle record (runs/settle_100mhz.md) are in `signoff/pending` where they miss.

The CI run on commit 3bee11d was green in 31.6 minutes of wall time on 8 cores, and its run-time table sums 185.4 CPU-minutes of ngspice user and system time (thd 37.9, main 35.1, model 32.6, settle 30.5, untrim 18.6, core_step 11.5, cmp 10.4, stab 8.7), above the 180 and 30 allowed (signoff/pending, whole_circuit_cpu).

## Use

You need the sign-off command `signoff` on the PATH: the project runs its benches and judges every limit through it, and only its last line SIGNOFF PASS is signed off. You also need ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog 13, Magic, KLayout, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3 with pip, and make.

Pass the tests (build the cosim library and the core's GDS, run pytest, run `signoff run` on `signoff/wendel_gain.toml` and `signoff/wg_core.toml`, print the CPU time, user and system, of every ngspice run and the pending list):

```
make test
```

Any bench of the models configuration runs alone at one corner, block benches included, with its figures and rows printed:

```
make main CORNER=ss_cold
make cmp CORNER=ff
make core_step CORNER=ss
```

`make layout` rebuilds `build/layout/wg_core.gds` from `layout/wg_core.tcl`, and `make layout-picture` redraws `doc/layout.png`. `make logic` runs the calibration-logic testbench, `make reset` the Icarus reset test, and `make flow` the stock OpenROAD flow of the calibration logic in build/flow (OpenROAD-flow-scripts from `$FLOW_HOME`, platform sky130hd).

These records are made outside CI and written to `runs/`, failures too. `make -j4` runs the corners of a record side by side where the record is split by corner.

| Target | Record |
|---|---|
| `make calibration-mismatch` | main with calibration over 20 fixed-seed mismatch samples at ss (runs/calibration_mismatch_ss.md) |
| `make calibration-signal` | calibration with -250 mV held on the signal input, at every corner (runs/calibration_signal_input.md) |
| `make crossings` | each block's shortest bench and the whole circuit at the crossings of supply, temperature and passives, from `benches/crossings/crossings.toml` (runs/crossings.md) |
| `make settle-100mhz` | the settle bench with 100 MHz phases at ss, ss_cold and ff, from `benches/records/settle_100mhz.toml` (runs/settle_100mhz.md) |
| `make core-mismatch` | untrim over 20 fixed-seed mismatch samples at ss and ss_cold, with the gain and the output offset at zero input of every sample (runs/core_mismatch.md) |
| `make model-sigmas` | the sigmas of the model's mismatch draws, generated from that record and the comparator offset record into python/wgain/model_sigmas.json |
| `make model-records` | the model bench at every corner, then the model's 1024-point interleaved spectrum and its calibration yield over 1000 mismatch draws with those sigmas (runs/model_spectrum.md, runs/model_yield.md) |

After a change to the circuits you run `make core-mismatch` first, then `make model-records`, which regenerates the sigmas. `make plots RUN=build/signoff/wendel_gain/spec` redraws the datasheet's curves and writes doc/performance.md, the table of every row at every corner, from a sign-off run.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | Signal, 0.9 V common mode, 0.5 V p-p differential at the input; timing as Signal timing in the datasheet's operating conditions |
| vcm | input | 0.9 V common-mode reference, decoupled on chip |
| cal_p, cal_n | input | Calibration input, 1.0 V and 0.8 V |
| cmp_p, cmp_n | input | Compare level, 1.1 V and 0.7 V |
| ibias | input | 20 uA sourced into the pin |
| ph1, ph2 | input | Non-overlapping phases; ph1 samples on channel 1 and amplifies channel 2 |
| start | input | Rising level starts calibration |
| reset | input | Active high, asynchronous assert, synchronous release; code 16, done low |
| outp, outn | output | Residue, valid at the end of each amplify phase |
| code4 to code0 | output | Trim code, held until reset |
| done | output | Calibration finished |

## Repository

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file: wg_core, wg_sampler, wg_comparator, wg_clkgen, wg_bias, the logic wrapper wg_logic and the top wendel_gain |
| layout/ | The Magic Tcl script that draws wg_core from the kit's generators, and the script that draws its picture |
| rtl/ | wg_cal.sv and its d_cosim wrapper |
| benches/ | ngspice decks main, thd, settle, untrim, stab, cmp and the core-alone core_stab, with the include that the three whole-circuit decks share; block benches under benches/blocks; the model bench's deck templates under benches/model; the crossings configuration |
| python/wgain/ | Gain, THD, settling and start-up measurements that the benches' post scripts call, the behavioural model and its bench, run times, and the record writer |
| tb/logic/ | Self-checking Verilator testbench of the calibration logic |
| tb/reset/ | Icarus reset test of the calibration logic |
| flow/ | The stock OpenROAD flow's configuration, constraints and runner for the calibration logic |
| signoff/ | The models configuration, the core's analog configuration, the locked limits and the pending list |
| doc/ | Datasheet and its curves with the script that draws them, design review, design failures, the layout picture |
| tests/ | Tests of the measurements, and the planted faults under tests/faults |
| runs/ | Records of runs that are not rows |
