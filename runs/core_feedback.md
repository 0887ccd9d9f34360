# Core feedback network, slew current and trim centre

The core now has a capacitor CF across RF on each side, twice the I1 current, a smaller Cc and a trim ladder on the width-specific resistor model with a fixed segment that sets the centre. This record gives the schematic figures of that core at the four corners and trim codes 0, 16 and 31, with every attempt on the way. Every figure here is from the schematic (`--schematic`), ngspice-45 on one thread.

## Design

The follower forces S to the input, and the output then supplies the RD current and the charge of the capacitance on S through RF. That capacitance gives the feedback divider a lead, so the closed-loop step overshoots by more than the loop's phase margin suggests, and the internal-node capacitance of the RF and RD chains adds to it by an amount that depends on how much of the feedback current bypasses RF through the trim segments. CF across RF balances the divider (CF RF against the S capacitance times RD). It must stay small, because a CF larger than the balance puts a pole at 1/(RF CF) below the zero and leaves a tail of a few nanoseconds.

| Device (each side) | Before | Now |
|---|---|---|
| I1 and its cascode (xm1, xm1c) | 40/2 and 20/0.5, 50 uA | 80/2 and 40/0.5, 100 uA |
| Tail I2 and its cascode (xm2, xm2c) | 80/2 and 50/1 lvt | 104/2 and 65/1 lvt |
| Cc (xcc) | MIM 9 x 9 um, about 165 fF | MIM 8 x 8 um, about 130 fF |
| CF, out to S (xcf, new) | none | MIM 3.5 x 3.5 um, about 27 fF |
| Fixed trim segment (xrfx, new) | none | res_high_po_0p35, l = 312.2 um, about 345 kOhm |
| Trim segments bit 4 to bit 0 | res_high_po w = 0.35, 48.8 to 795 um | res_high_po_0p35, 53.46, 107.47, 215.48, 431.5 and 863.5 um |

The supply current of the core rises by about 100 uA (I1 on both sides), about 0.18 mW at 1.8 V.

## Benches

core_step takes a parameter `code` (default 16) whose five bits tie each code line to the tie cell's high or low output through 1 ohm, the other side through 1 TOhm. After the level sequence it applies -250 and +250 mV and then holds ph1 and ph2 each for whole periods, at least nine phase widths longer than normal, so each channel amplifies a 1 V differential output step on a held phase. step_err_mv is the larger difference between vod 100 ps before the normal end of that phase and at the end of the held phase. stab and core_stab take the same `code` parameter.

Design runs used a configuration copy without the core's layout key (build/h_core/sch.toml), a copy whose wg_core schematic is a loaded copy of spice/wg_core.spice with 3 fF to vss on each of the 29 internal nodes of RF and RD (build/h_core/load.toml, written by build/h_core/mkload.py), and a configuration with the core alone (build/h_core/core.toml, the drawn core's configuration with an empty layout). Exploration runs used a parameterised copy of the core (build/h_core/wg_core_x.spice) and copies of the step and stability decks.

## Results

Final netlists and benches (sha256): spice/wg_core.spice 38b585343771..., spice/wg_bias.spice 3b2271eb31ba..., benches/blocks/core_step.sp 7362df7c134d..., benches/core_stab.sp 41c0e5175504.... Runs before the last trim table differ from these only in the trim lengths, as stated with each table, and wg_bias differs from the runs' copy only in a comment.

`signoff sim build/h_core/sch.toml core_step --schematic --corner CORNER --at code=CODE --out build/h_core/n_CORNER_CODE`, 50 MHz phases. spice/wg_core.spice as in the table above except the fixed segment (l = 188.2 um) and bit lengths 52.69 to 851.19 um, which set the centre about 0.75% lower.

| step_err_mv (at most 4 at ss and ss_cold) | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Code 0 | 1.33 | 3.22 | 5.36 | 0.43 |
| Code 16 | 0.04 | 2.22 | 1.18 | 0.06 |
| Code 31 | 1.81 | 1.13 | 0.18 | 0.58 |

| step_drift_mv | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Code 0 | 1.74 | 5.49 | 5.50 | 0.37 |
| Code 16 | 1.39 | 1.01 | 1.64 | 0.75 |
| Code 31 | 1.27 | 4.27 | 0.30 | 0.25 |

At ff the 1 V step overshoots by about 9% (541 mV for 496 mV) and settles within 6 ns. At ss it rises without overshoot, 2 mV short at the normal phase end. The output common mode at the phase ends reads 0.877 to 0.898 V over the corners (0.89 to 0.905 V before), because the tail now carries less than the CM reference's share of I1. A 120/2 tail with a 75/1 cascode read 0.892 to 0.899 V at ss in the exploration runs.

Array load, code 16 at ss: `signoff sim build/h_core/load.toml core_step --schematic --corner ss --at code=CODE --out build/h_core/l_ss_CODE`.

| Code | step_err_mv without load | with 3 fF per internal node |
|---|---|---|
| 0 | 3.22 | 0.13 |
| 16 | 2.22 | 3.43 |
| 31 | 1.13 | 0.52 |

The load moves the step by 3.1 mV at code 0, more than the 2 mV aimed at, and by 1.2 and 0.6 mV at codes 16 and 31. The array's capacitance still speeds the step at low codes, so CF balances the S node but not yet the chains' own delay.

With the final trim table (below) the step reads 5.97 mV at ss_cold and code 0 and 2.14 mV at ss and code 16 (step_drift_mv 5.97 and 0.86), `signoff sim build/h_core/sch.toml core_step --schematic --corner CORNER --at code=CODE --out build/h_core/n2_CORNER_CODE`.

Local and common-mode loops, `signoff sim build/h_core/core.toml stab --schematic --corner CORNER --at code=CODE --out build/h_core/st_CORNER_CODE`, with the first trim table:

| Figure | Code | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| pm_local_deg (at least 45) | 0 | 81.1 | 84.9 | 87.2 | 77.7 |
| | 16 | 78.6 | 82.7 | 85.5 | 75.1 |
| | 31 | 75.9 | 80.4 | 84.0 | 72.3 |
| Local crossover, MHz | 0 | 243 | 217 | 331 | 300 |
| | 16 | 244 | 217 | 329 | 302 |
| | 31 | 240 | 212 | 319 | 299 |
| Local loop gain at 1 kHz, dB | 16 | 47.8 | 44.7 | 45.5 | 49.7 |
| pm_cm_deg (at least 45) | 0 | 92.0 | 84.6 | 67.6 | 104.6 |
| | 16 | 107.3 | 99.9 | 81.9 | 123.0 |
| | 31 | 123.0 | 114.5 | 94.9 | 147.0 |

The margin at the second-stage gate stays above the 60 to 70 deg aimed at, while the ff step still overshoots, so this figure does not bound the step and Cc was chosen on the step.

## Gain and trim centre

`signoff sim build/h_core/sch.toml untrim --schematic --corner CORNER --samples 0 --out build/h_core/ut_CORNER` (whole circuit at code 16, nominal) and `signoff sim build/h_core/sch.toml core_dc --schematic --corner CORNER --out build/h_core/dc_CORNER`.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Whole-circuit gain at code 16 (untrim, nominal) | 2.0141 | 2.0033 | 1.9805 | 2.0182 |
| Core gain at code 16 (core_dc) | 2.0837 | 2.0738 | 2.0496 | 2.0892 |
| Core gain at code 0, change from code 16 | +7.3% | +7.4% | +7.6% | +7.2% |
| Core gain at code 31, change from code 16 | -5.4% | -5.4% | -5.6% | -5.3% |
| Step below and above code 16 | 0.37%, 0.40% | 0.38%, 0.41% | 0.39%, 0.42% | 0.37%, 0.40% |
| Gain change for +50 mV of input common mode | -0.77% | -1.35% | -0.70% | -0.71% |
| S at zero input | | 0.463 V | | |
| Input capacitance per side | | 5.43 fF | | |

The untrim runs are the folders ut2_CORNER. The first table (fixed segment 188.2 um, bit 4 at 52.69 um) read 1.9871 at ss and 1.9643 at ss_cold (ut_ss, ut_ssc). The ladder was sized from the kit's width-specific model, about 0.60 kOhm of head plus 1.105 kOhm per um at tt, so the drawn segments need the new lengths too.

The doubled I1 raises Min's Vgs by about 85 mV, which puts S at 0.463 V at ss (0.547 V before) and squeezes the tail cascode, so the gain's common-mode term grew from -0.27% to -1.35% at ss. A replica of Min at the new current density in wg_bias (xmvr 2.4/1) restored S to 0.532 V and moved vcmi from 1.194 to 1.265 V, but the term only fell to -0.73%, the gain at code 16 dropped by 1.2% (2.0494) because Min's Vds shrank, and the input capacitance rose to 5.92 fF (`signoff sim build/h_core/sch.toml core_dc --schematic --corner ss --out build/h_core/dc2_ss`). That change was not kept.

## Attempts

Each on the schematic at ss, code 16, core_step with the held step (`signoff sim build/h_core/x.toml xstep --schematic --corner ss --at NAME=VALUE ... --out build/h_core/RUN`), with I1 at 50 uA unless stated.

| Change | step_err_mv | step_drift_mv | Peak, mV | What it showed |
|---|---|---|---|---|
| None (Cc 9 x 9, no CF) | 17.8 | 16.1 | 497.9 | The step is a first-order rise with a time constant of about 1.75 ns, Cc over the feedback transconductance (about 1/(RF + G/gm)), and ends 18 mV short |
| Same, code 31 | 0.83 | 3.55 | 471.9 | The code moves the loop's speed through the feedback conductance |
| CF 5 x 5 um | 41.9 | 24.9 | 495 | Slower: CF above the balance adds a pole at 1/(RF CF) below its zero |
| CF 8 x 8 um | 78.0 | 32.9 | 496 | Slower still |
| Cc 5 x 5 um | 22.6 | 39.3 | 715 | 44% overshoot and a ring of about 7 ns, the follower cuts off while Cc slews at I1/Cc |
| Cc 6 x 6 um | 13.0 | 1.75 | 610 | |
| Cc 7 x 7 um | 2.85 | 9.72 | 533 | |
| I1 100 uA, tail 120/2, Cc 7 x 7 | 4.82 | 7.57 | 577 | |
| I1 100 uA, tail 120/2, Cc 8 x 8 | 5.51 | 6.29 | 515 | |
| I1 100 uA, tail 120/2, Cc 9 x 9 | 1.75 | 5.20 | 503 | |
| I1 100 uA, tail 120/2, Cc 8 x 8, CF 3.5 x 3.5 | 2.48 | 1.12 | 504 | Kept, with the tail at 104/2 |

In every run the differential amplifier input itself overshoots its 240 mV level by 30 to 40 mV about 1 ns after the phase edge and settles within about 4 ns, and the output follows it.

## Not met or not run

| Item | State |
|---|---|
| step_err_mv at ss_cold, code 0 | 5.97 mV against 4 mV |
| Step change with 3 fF per internal node | 3.1 mV at code 0 against 2 mV |
| Gain change for 50 mV of input common mode | -0.70% to -1.35% against 0.2%, worse than before because of the lower S |
| Output common mode | 0.877 to 0.898 V at the phase ends, about 10 mV lower than before |
| 100 MHz phases, settle bench, delay and slew budget, non-dominant poles at ff, whole-circuit power, offset shares | not run |
| stab on the full circuit (benches/stab.sp) with the code parameter | run once, ss and code 0 with the final trim table: pm_local 86.0 deg at 231 MHz, pm_cm 82.6 deg, cm_fast_mag 2.29, vocm_step_mv 19.86 (`signoff sim build/h_core/sch.toml stab --schematic --corner ss --at code=0 --out build/h_core/fst_ss_0`) |
