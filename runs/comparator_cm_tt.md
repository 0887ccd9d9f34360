# Comparator threshold against residue common mode (tt)

wg_comparator samples the residue on the far plates of its front end (2 x 50 fF MIM units per side) while the latch side is held at cmp_p and shorted across, releases the latch side on the fall of p2e and then puts the compare level on the far plates during ph1. The latch side therefore moves by the compare level minus the residue, and the residue common mode should not move the threshold. This record checks that at tt, 1.8 V and 27 C.

## Run

You repeat the run from the project root with `signoff sim signoff/wendel_gain.toml cmp_cm --corner tt`. benches/blocks/comparator_cm.sp drives the residue through 300 ohm and 500 fF per side, the compare level through 200 ohm and the phases at 50 MHz through 50 ohm, with pol and cmp_en from sky130_fd_sc_hd__buf_2 cells. Each run starts in ph2, samples the residue, compares it in ph1 and reads dec after the next ph2 rise. For each polarity and residue common mode, both ends of a bracket 4 mV either side of the compare level are simulated first, and the threshold is then bisected over 10 runs, which resolves it to 8 uV.

| Item | Value |
|---|---|
| Netlists | spice/wg_comparator.spice (sha256 15e24f8e3ed0...), spice/wg_clkgen.spice (13c22f001803...) |
| Bench | benches/blocks/comparator_cm.sp (6cd8f304257d...) |
| Simulator | ngspice-45, one thread, schematic (run ccm2_tt under build/h_clock) |
| Run time | about 4 minutes |
| Brackets without a decision change | 0 of 10 |

## Results

Each entry is the threshold minus the compare level (-400 mV in polarity 0, +400 mV in polarity 1), in mV.

| Residue common mode | pol 0 | pol 1 |
|---|---|---|
| 0.850 V | -0.027 | +0.027 |
| 0.875 V | -0.027 | +0.027 |
| 0.900 V | -0.051 | +0.051 |
| 0.925 V | -0.066 | +0.066 |
| 0.950 V | -0.090 | +0.090 |

| Figure | Value | Target |
|---|---|---|
| Threshold shift over 0.85 to 0.95 V, each polarity | 0.063 mV | under 0.4 mV |
| Mean threshold magnitude at 0.9 V | 400.05 mV | 400 mV |
| Offset common to both polarities at 0.9 V | 0 mV | |

Both thresholds sit slightly outside the compare level, which is a gain error of 0.01%. The comparator with the residue short's body at vdd and the former timing read a shift of 0.023 mV and 400.00 mV here.

## Not run

This record has no mismatch. The offset over mismatch is in the comparator offset record, and ss_cold has its own record. The sweep was not run at ss or ff.
