# Comparator decisions and resolve time

wg_comparator samples the residue at the end of ph2 and compares it with the DC compare level during ph1. During ph2 the latch-side plates (in_p, in_n) are held at cmp_p while the far plates track outp and outn. The latch side is released on the fall of p2e, and two gate stages later the far plates leave the residue, before the other channel drives it. During ph1 the far plates take the compare level, crossed per polarity, and the latch side moves by the compare level minus the sampled residue. The preamplifier outputs are shorted until the far plates have settled, and clkc then fires the StrongARM, which the next ph2 clears. The SR latch holds dec from the decision through the next ph2 rise.

## Run

You repeat each run from the project root with `signoff sim signoff/wendel_gain.toml cmp --corner CORNER`. The crossings add `--at vdd=1.62 --at temp=85` to ff and `--at vdd=1.98` to ss_cold.

benches/comparator.sp holds wg_comparator and wg_clkgen with the phase loads of the samplers and the core (200 fF on p1 and p2, 30 fF on p1e and p2e). The phases come from 50 ohm sources at 50 MHz with 100 ps edges and 0.5 ns of non-overlap, cmp_p and cmp_n through 200 ohm, and pol and cmp_en through sky130_fd_sc_hd__buf_2 cells, changing just after ph2 rises as the logic changes them. The residue is driven through 300 ohm with 500 fF per side, a stand-in for the amplifier's output. It holds the tested vod from the start of ph2 until 0.5 ns after ph2 falls and then the opposite vod, as the other channel would. Twelve decisions are made at vod = -399 and -401 mV in polarity 0 and +401 and +399 mV in polarity 1, each at a residue common mode of 0.90, 0.85 and 0.95 V, so every decision changes dec. Each dec is read 0.1 ns before and 0.5 ns after the next ph2 rise and must equal the expected value at both instants. A thirteenth period runs with cmp_en low.

| Item | Value |
|---|---|
| Netlists | spice/wg_comparator.spice (sha256 ccfc9391f2ff..., whose comments were edited after the runs), spice/wg_clkgen.spice (c5e0f356b60a...) |
| Bench | benches/comparator.sp (e2e6e19b65f9...) |
| Simulator | ngspice-45, one thread, schematic, kit models through signoff |
| Run time | about 45 s a corner |

## Results

resolve_ns is the worst time over the twelve decisions from clkc rising through vdd/2 until the latch outputs differ by 0.9 vdd. resolve_window_ns is the shortest time from clkc rising to the next ph2 rise, and resolve_margin_ns is a third of the window less the resolve time, which the comparator_resolve row holds at 0 or more. release_lead_ps is the time from the hold switch's NMOS gate falling through vdd/2 to the residue switch's NMOS gate doing the same. The kick figures are the differential difference between the residue and a replica of its network without the comparator: kick_release_mv over the end of ph2 (the residue switches open inside this window at tt and ff) and kick_off_mv over the period with cmp_en low.

| Figure | tt | ss | ss_cold | ff | ff, 1.62 V, 85 C | ss, 1.98 V, -40 C |
|---|---|---|---|---|---|---|
| wrong_decisions (of 12) | 0 | 0 | 0 | 0 | 0 | 0 |
| resolve_ns | 0.299 | 0.441 | 0.330 | 0.206 | 0.375 | 0.244 |
| resolve_window_ns | 6.82 | 5.35 | 5.67 | 7.85 | 6.21 | 7.42 |
| resolve_margin_ns | 1.97 | 1.34 | 1.56 | 2.41 | 1.69 | 2.23 |
| release_lead_ps | 84.6 | 118.5 | 111.5 | 63.9 | 89.5 | 80.3 |
| kick_release_mv | 2.74 | 0.13 | 0.18 | 25.7 | 0.55 | 10.9 |
| kick_off_mv | 0.011 | 0.013 | 0.012 | 0.010 | 0.011 | 0.011 |
| preamp_out_v (ph1) | 1.40 | 1.29 | 1.47 | 1.54 | 1.28 | 1.53 |

The resolve time is at most 0.44 ns against a budget of a third of the window (1.8 ns at ss). The kick at the end of ph2 comes from the residue switches opening about 0.4 ns after ph2 falls, after the sample is taken. It reaches 25 mV at ff, on the amplifier output during calibration only, and the other channel takes the output about 0.1 ns later. With cmp_en low the residue moves by at most 0.013 mV.

## Waveforms at the decision instant

The ss_cold and ff decks were rerun with in_p, in_n, the preamplifier outputs, the far plates and the latch outputs saved, and read at fixed instants of periods 0 and 1 (vod = -399 and -401 mV, polarity 0). "Just before clkc" is 24.8 and 44.8 ns at ss_cold and 22.0 and 42.0 ns at ff.

| Instant | ss_cold, period 0 | ss_cold, period 1 | ff, period 0 | ff, period 1 |
|---|---|---|---|---|
| Preamplifier short released | 22.10 ns | | 21.33 ns | |
| clkc rises | 24.88 ns | 44.88 ns | 22.70 ns | 42.70 ns |
| in_p - in_n just before clkc | -0.81 mV | +0.56 mV | -0.46 mV | +0.47 mV |
| pre_p - pre_n just before clkc | -2.54 mV | +1.68 mV | -2.21 mV | +2.04 mV |
| far_p - far_n just before clkc | -400.0 mV | -400.0 mV | -400.0 mV | -400.0 mV |
| dec 0.15 ns before, 0.05 ns after and 0.45 ns after the next ph2 rise | 1, 1, 1 | 0, 0, 0 | 1, 1, 1 | 0, 0, 0 |

The far plates have settled on the compare level by the time clkc rises, and the preamplifier output has the sign of the input. When ph2 rises, the far plates reconnect to the residue and the latch side steps by up to 53 mV (ff) before its hold switches settle it, while the StrongARM precharges and the SR latch keeps dec.

## Not run

The bench was not run with mismatch. The offset over mismatch is in the comparator offset record, and the threshold against the residue common mode in the common-mode records.

## Block bench

benches/blocks/comparator_tb.sp (row-less bench cmp_tb) runs ten decisions 5 mV either side of both compare levels and at +-500 mV and 0 V, with the same sources, and measures the disturbance of the residue over one period. You run it with `signoff sim signoff/wendel_gain.toml cmp_tb --corner CORNER`.

| Figure | tt | ss_cold |
|---|---|---|
| Decisions correct | 10 of 10 | 10 of 10 |
| clkc rise to dec, ps | 314 | 412 |
| Kick when the far plates join the residue at ph2 start, differential / common mode, mV | 18.1 / 11.1 | 12.7 / 5.6 |
| Kick over 0.15 ns from the p2e fall, mV | 0.27 | 0.18 |
| Kick from the latch firing, mV | below 0.001 | below 0.001 |
| Kick with cmp_en low, mV | 0.011 | 0.012 |

The kick at ph2 start is the charge that the far plates, left at the compare level, share with the residue. The amplifier has the rest of ph2 to settle it.

## Whole circuit at ss_cold

`signoff sim signoff/wendel_gain.toml main --corner ss_cold` was run once on the working tree as it stood, with the other blocks in the state they had then. Both searches ended at code 14 (code_a = code_b = 14, final code 14), and calibration finished at 1271 ns. The bench's start-up script then stopped on the output common mode, which did not settle inside 0.9 V +-50 mV (one vocm reading of 1.009 V), so the gain and the other rows of that run were not measured. The run took 287 s.
