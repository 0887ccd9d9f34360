# Comparator decisions and resolve time

wg_comparator samples the residue at the end of ph2 and compares it with the DC compare level during ph1. During ph2 the latch-side plates (in_p, in_n) are held at cmp_p while the far plates track outp and outn. The latch side is released on the fall of p2e, and two gate stages later the far plates leave the residue, before the other channel drives it. During ph1 the far plates take the compare level, crossed per polarity, and the latch side moves by the compare level minus the sampled residue. The preamplifier drives the StrongARM through a coupling capacitor pair whose latch side (lat_p, lat_n) is held at vdd during ph2, which stores the preamplifier's offset, and is released one stage after in_p and in_n. The preamplifier outputs are shorted from just after that release until the far plates have settled, and clkc then fires the StrongARM, which the next ph2 clears. The SR latch holds dec from the decision through the next ph2 rise.

## Run

You repeat each run from the project root with `signoff sim signoff/wendel_gain.toml cmp --corner CORNER`. The crossings add `--at vdd=1.62 --at temp=85` to ff and `--at vdd=1.98` to ss_cold.

benches/comparator.sp holds wg_comparator and wg_clkgen with the phase loads of the samplers and the core (200 fF on p1 and p2, 30 fF on p1e and p2e). The phases come from 50 ohm sources at 50 MHz with 100 ps edges and 0.5 ns of non-overlap, cmp_p and cmp_n through 200 ohm, and pol and cmp_en through sky130_fd_sc_hd__buf_2 cells, changing just after ph2 rises as the logic changes them. The residue is driven through 300 ohm with 500 fF per side, a stand-in for the amplifier's output. It holds the tested vod from the start of ph2 until 0.5 ns after ph2 falls and then the opposite vod, as the other channel would. Twelve decisions are made at vod = -399 and -401 mV in polarity 0 and +401 and +399 mV in polarity 1, each at a residue common mode of 0.90, 0.85 and 0.95 V, so every decision changes dec. Each dec is read 0.1 ns before and 0.5 ns after the next ph2 rise and must equal the expected value at both instants. A thirteenth period runs with cmp_en low.

| Item | Value |
|---|---|
| Netlists | spice/wg_comparator.spice (sha256 e826ea61175d..., the same devices as the runs, whose comments were edited after them), spice/wg_clkgen.spice (c5e0f356b60a...) |
| Bench | benches/comparator.sp (e2e6e19b65f9...) |
| Simulator | ngspice-45, one thread, schematic, kit models through signoff |
| Run time | about 60 s a corner |

## Results

resolve_ns is the worst time over the twelve decisions from clkc rising through vdd/2 until the latch outputs differ by 0.9 vdd. resolve_window_ns is the shortest time from clkc rising to the next ph2 rise, and resolve_margin_ns is a third of the window less the resolve time, which the comparator_resolve row holds at 0 or more. release_lead_ps is the time from the hold switch's NMOS gate falling through vdd/2 to the residue switch's NMOS gate doing the same. The kick figures are the differential difference between the residue and a replica of its network without the comparator: kick_release_mv over the end of ph2 (the residue switches open inside this window at tt and ff) and kick_off_mv over the period with cmp_en low.

| Figure | tt | ss | ss_cold | ff | ff, 1.62 V, 85 C | ss, 1.98 V, -40 C |
|---|---|---|---|---|---|---|
| wrong_decisions (of 12) | 0 | 0 | 0 | 0 | 0 | 0 |
| resolve_ns | 0.427 | 0.670 | 0.556 | 0.290 | 0.513 | 0.368 |
| resolve_window_ns | 6.82 | 5.35 | 5.67 | 7.85 | 6.21 | 7.42 |
| resolve_margin_ns | 1.85 | 1.11 | 1.34 | 2.33 | 1.56 | 2.11 |
| release_lead_ps | 78.1 | 109.5 | 104.7 | 59.3 | 81.6 | 74.8 |
| kick_release_mv | 2.83 | 0.12 | 0.19 | 26.9 | 0.52 | 11.1 |
| kick_off_mv | 0.011 | 0.013 | 0.012 | 0.010 | 0.011 | 0.011 |
| preamp_out_v (ph1) | 1.31 | 1.22 | 1.44 | 1.43 | 1.20 | 1.43 |

The crossing files of benches/crossings/crossings.toml were run too (`signoff sim benches/crossings/crossings.toml cmp --corner NAME`). ff_hot_low gave the same figures as the ff column at 1.62 V and 85 C. ss_rc_low (ss, 1.62 V, 85 C, res and cap low) gave 0 wrong, resolve 0.631 ns and a margin of 1.15 ns, and ff_rc_high (ff, 1.98 V, -40 C, res and cap high) 0 wrong, resolve 0.298 ns and a margin of 2.32 ns.

The resolve time is at most 0.67 ns against a budget of a third of the window (1.78 ns at ss). It is longer than before the offset storage (0.44 ns at ss), because the StrongARM's cross-coupled pair is larger and its input pair has three fingers a side. The kick at the end of ph2 comes from the residue switches opening about 0.4 ns after ph2 falls, after the sample is taken. It reaches 27 mV at ff, on the amplifier output during calibration only, and the other channel takes the output about 0.1 ns later. With cmp_en low the residue moves by at most 0.013 mV.

## Waveforms at the decision instant

The ss_cold and ff decks were rerun with in_p, in_n, the preamplifier outputs, lat_p, lat_n, the far plates and the short's gate written out, and read at fixed instants of periods 0 and 1 (vod = -399 and -401 mV, polarity 0). "Before clkc" is 0.2 ns before clkc rises through vdd/2.

| Instant or figure | ss_cold, period 0 | ss_cold, period 1 | ff, period 0 | ff, period 1 |
|---|---|---|---|---|
| p2e falls | 20.36 ns | 40.35 ns | 20.23 ns | 40.23 ns |
| Preamplifier short on, off | 20.54, 22.52 ns | 40.54, 42.52 ns | 20.32, 21.52 ns | 40.32, 41.53 ns |
| clkc rises | 24.89 ns | 44.88 ns | 22.71 ns | 42.70 ns |
| Largest in_p - in_n in the first 1.5 ns after p2e falls | 62.7 mV | 61.9 mV | 162.4 mV | 162.5 mV |
| pre_p - pre_n stored at the end of ph2 | -0.28 mV | -1.10 mV | -0.00 mV | -0.31 mV |
| in_p - in_n before clkc | -0.91 mV | +0.70 mV | -0.60 mV | +0.60 mV |
| pre_p - pre_n before clkc | -4.01 mV | +2.96 mV | -5.56 mV | +5.48 mV |
| lat_p - lat_n before clkc | -3.31 mV | +3.76 mV | -4.77 mV | +4.90 mV |
| lat_p before clkc | 1.538 V | 1.625 V | 1.983 V | 2.006 V |
| far_p - far_n before clkc | -400.0 mV | -400.0 mV | -400.0 mV | -400.0 mV |
| dec 0.15 ns before, 0.05 ns after and 0.45 ns after the next ph2 rise | 1, 1, 1 | 0, 0, 0 | 1, 1, 1 | 0, 0, 0 |

The far plates have settled on the compare level by the time clkc rises, and lat_p - lat_n has the sign of the input at every instant read. The far plates' switching drives the preamplifier to its limit for about 1 ns after p2e falls, and the short holds its outputs together until then. The preamplifier's output at the end of ph2 is not quite settled from the previous decision at ss_cold (-1.10 mV in period 1 against -0.28 mV in period 0), which the coupling capacitors store as offset. That is about 0.25 mV at the residue, and it depends on the previous decision. lat_p sits up to 26 mV above vdd before clkc at ff.

## Not run

The bench was not run with mismatch. The offset over mismatch is in the record of the comparator offset with output offset storage. The common-mode bench (cmp_cm) was not rerun on this netlist, so the common-mode records describe the comparator without offset storage.

## Block bench

benches/blocks/comparator_tb.sp (row-less bench cmp_tb) runs ten decisions 5 mV either side of both compare levels and at +-500 mV and 0 V, with the same sources, and measures the disturbance of the residue over one period. You run it with `signoff sim signoff/wendel_gain.toml cmp_tb --corner CORNER`.

| Figure | tt | ss_cold |
|---|---|---|
| Decisions correct | 10 of 10 | 10 of 10 |
| clkc rise to dec, ps | 321 | 466 |
| Kick when the far plates join the residue at ph2 start, differential / common mode, mV | 19.9 / 11.8 | 14.0 / 6.2 |
| Kick over 0.15 ns from the p2e fall, mV | 0.24 | 0.18 |
| Kick from the latch firing, mV | below 0.001 | below 0.001 |
| Kick with cmp_en low, mV | 0.011 | 0.012 |

The kick at ph2 start is the charge that the far plates, left at the compare level, share with the residue. The amplifier has the rest of ph2 to settle it.

## Whole circuit at ss_cold

`signoff sim signoff/wendel_gain.toml main --corner ss_cold` was run once, on the comparator without offset storage (sha256 ccfc9391f2ff...), with the working tree as it stood, with the other blocks in the state they had then. Both searches ended at code 14 (code_a = code_b = 14, final code 14), and calibration finished at 1271 ns. The bench's start-up script then stopped on the output common mode, which did not settle inside 0.9 V +-50 mV (one vocm reading of 1.009 V), so the gain and the other rows of that run were not measured. The run took 287 s. main has not been run on the present comparator.
