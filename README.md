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

The amplifier is open loop towards the sampling capacitors and closes only a local loop: an nfet_01v8_lvt follower at fixed current copies each input onto RD, and RF returns the same current from the output, so the differential gain is 1 + RF/RD. RF is a fixed res_high_po section in parallel with five binary-weighted segments, each behind a transmission gate, and a higher code lowers the gain. After reset and a rising start, the search runs once with each polarity of the 200 mV calibration input and the 400 mV compare level, and the final code (code_a + code_b + 1) >> 1 is held with done until reset.

![Layout of wg_core, drawn by layout/wg_core.tcl](doc/layout.png)

The datasheet, doc/datasheet.md, gives the ports, the operating conditions, the calibration sequence and every row at every corner with the run that made it.

The drawn core (amplifier, RD, the switched RF array and the CMFB capacitors) is 218 by 234 um. RD and RF units sit in one common-centroid array with a dummy at each end of both rows, the halves of the amplifier are mirrored about the centre with the tail and I1 devices in ABBA order, and every whole-circuit bench simulates the core as extracted from this layout (capacitance only).

## Results

The figures below come from `.ci/run` (which calls `make test`) on a clean clone of commit 306f288 beside the shared lock folder, with an empty HOME (earlier runs on commits 8542829, f710cbb and f3f358d gave the same figures for every row they measured); its verdicts were SIGNOFF OPEN for wendel_gain (every miss is in `signoff/pending`, which CI prints with every part not yet built) and SIGNOFF PASS for the drawn core, wg_core. Every whole-circuit bench simulates wg_core as extracted from its layout (capacitance only) and every other block as its schematic, in ngspice 45 with the kit's models and fixed seeds. The logic rows come from the RTL (Verilator, Icarus) and from the stock OpenROAD flow's own reports.

| Row | Limit | tt | ss | ss_cold | ff | Status |
|---|---|---|---|---|---|---|
| Gain after trim, each channel (main) | 1.97 to 2.03 | 1.995 | 1.999 | 1.999 | 2.013 | met |
| Residue error over the staircase, mV (main) | at most 20 | 6.11 | 2.98 | 8.58 | 13.6 | met |
| Output common mode, V (main) | 0.85 to 0.95 | 0.900 to 0.919 | 0.897 to 0.930 | 0.898 to 0.922 | 0.901 to 0.908 | met |
| Power, mW (main) | at most 8 | 2.79 | | | | met |
| Start-up, ns (main) | at most 1000 | 59 | 109 | 169 | 19 | met |
| THD, dB (thd) | at most -40 | -53.4 | -57.1 | -57.6 | -60.2 | met |
| Settling error, mV (settle, 50 MHz) | at most 8 | | 16.9 | 1.13 | | missed at ss |
| Settling error, mV (settle, 100 MHz, stretch) | at most 8 | 140.5 | | | | missed, gates nothing |
| Untrimmed gain, 20 mismatch samples (untrim) | 1.91 to 2.09 | | 1.987 to 2.009 | 1.940 to 1.988 | | met |
| Local loop phase margin, deg (stab, whole circuit) | at least 45 | 90.6 | 95.4 | 99.7 | 86.6 | met |
| Local loop phase margin, deg (core alone, extracted) | at least 45 | 88.2 | 92.2 | 95.9 | 85.0 | met |
| CM loop phase margin, deg (stab) | at least 45 | 104 | 92.7 | 77.4 | 126 | met |
| Model against transistors, calibrated gain, pp (model) | at most 0.6 | 0.044 | 0.166 | 0.080 | 0.037 | met |
| Logic bench failures / checks (logic) | 0 / at least 200 | 0 / 949 | | | | met |
| Unknown output bits after reset (reset, Icarus) | 0 | 0 | | | | met |
| Setup / hold slack, ns (flow, slow and fast libraries, 5% derate) | at least 0 | 0.450 / 0.155 | | | | met |
| Detailed-route violations (flow) | 0 | 0 | | | | met |

Rows of the project's own in the same run:

| Row | Limit | tt | ss | ss_cold | ff | Status |
|---|---|---|---|---|---|---|
| Comparator, wrong decisions of 20 (cmp) | 0 | 0 | 0 | 0 | 0 | met |
| Comparator resolve margin, ns (cmp) | at least 0 | 1.80 | 1.12 | 1.33 | 2.31 | met |
| Gain drift over the main record, % | at most 0.2 | 0.035 | 0.031 | 0.018 | 0.016 | met |
| Gain drift over the thd record, % | at most 0.2 | 0.000 | 0.005 | 0.000 | 0.000 | met |
| Gain drift over the settle record, % | at most 0.2 | 0.017 | 0.007 | 0.017 | 0.001 | met |
| One-sample memory, mV for a 1 V step (settle) | at most 10 | 14.5 | 14.0 | 14.4 | 15.7 | missed |

Other figures of the same run that are not rows: calibrated code 18 (tt), 19 (ss), 14 (ss_cold), 15 (ff); gain at bin 29 of the thd record 1.967 (tt), 1.986 (ss), 1.952 (ss_cold), 1.962 (ff) against 1.995, 1.999, 1.999 and 2.013 at the calibration level; CM loop DC gain -12.0 (tt), -13.0 (ss), -15.1 (ss_cold), -9.97 (ff), negative being negative feedback; the drawn core passes DRC in both decks and LVS, and is 48,965 um2. The three planted faults of the models configuration (a compare level wired uncrossed in the comparator, a calibration switch wired straight in the sampler, which also halves the model's fitted calibration transfer, and the rounding of the average dropped in the logic) and the layout fault of wg_core were caught. The whole sign-off took 22 min 11 s of wall time on 8 cores and 120.5 minutes of ngspice run time, one thread a run (main 19.7, thd 22.5, settle 22.9, untrim 21.5, model 22.5, stab 6.6, cmp 4.7, the core alone 0.1; the sampler fault's rerun of main at tt is outside these), plus about 2 minutes for the flow.

## Use

You need the sign-off command `signoff` on the PATH: the project runs its benches and judges every limit through it, and only its last line SIGNOFF PASS is signed off. You also need ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog 13, Magic, KLayout, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3 with pip, and make.

Pass the tests (build the cosim library and the core's GDS, run pytest, run `signoff run` on `signoff/wendel_gain.toml` and `signoff/wg_core.toml`, print the ngspice run time of every bench and the pending list):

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

These records are made outside CI and written to `runs/`, failures too: `make calibration-mismatch` (main with calibration over 20 fixed-seed mismatch samples at ss), `make calibration-signal` (calibration with -250 mV held on the signal input, at every corner; `make -j4` runs the corners side by side), `make crossings` (each block's shortest bench at the crossings of supply, temperature and passives, from `benches/crossings/crossings.toml`), and `make model-records` (the model bench at every corner, then the model's 1024-point interleaved spectrum and its calibration yield over 1000 mismatch draws). `make plots RUN=build/signoff/wendel_gain/spec` redraws the datasheet's curves from a sign-off run.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | Signal, 0.9 V common mode, 0.5 V p-p differential at the input |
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
