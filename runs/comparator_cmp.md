# Comparator decisions and resolve time

wg_comparator samples the residue at the end of ph2 and compares it with the DC compare level during ph1. During ph2 the latch-side plates (in_p, in_n) are held at cmp_p while the far plates track outp and outn. The latch side is released on the fall of p2e, and two gate stages later the far plates leave the residue, before the other channel drives it. During ph1 the far plates take the compare level, crossed per polarity, and the latch side moves by the compare level minus the sampled residue. The preamplifier drives the StrongARM through a coupling capacitor pair whose latch side (lat_p, lat_n) is held at vdd during ph2, which stores the preamplifier's offset, and is released one stage after in_p and in_n. The preamplifier outputs are shorted from just after that release until the far plates have settled, and clkc then fires the StrongARM, which the next ph2 clears. The SR latch holds dec from the decision through the next ph2 rise.

During the hold, in_p and in_n are also shorted together, so the far plates' motion while the residue slews leaves no difference between them that the preamplifier would have to follow back before its offset is stored.

## Run

You repeat each run from the project root with `signoff sim signoff/wendel_gain.toml cmp --corner CORNER`. The crossings add `--at vdd=1.62 --at temp=85` to ff and `--at vdd=1.98` to ss_cold.

benches/comparator.sp holds wg_comparator and wg_clkgen with the phase loads of the samplers and the core (200 fF on p1 and p2, 30 fF on p1e and p2e). The phases come from 50 ohm sources at 50 MHz with 100 ps edges and 0.5 ns of non-overlap, cmp_p and cmp_n through 200 ohm, and pol and cmp_en through sky130_fd_sc_hd__buf_2 cells, changing just after ph2 rises as the logic changes them. The residue is driven through 300 ohm with 500 fF per side, a stand-in for the amplifier's output. It holds the tested vod from the start of ph2 until 0.5 ns after ph2 falls and then the opposite vod, as the other channel would. Twelve decisions are made at vod = -399 and -401 mV in polarity 0 and +401 and +399 mV in polarity 1, each at a residue common mode of 0.90, 0.85 and 0.95 V, so every decision changes dec. Eight more take the same levels at 0.90 V on a residue that starts from the other channel's zero and slews to its level over 7.5 ns of ph2, as the extracted core drives it during calibration at ss (85 C, 1.62 V), four of them approaching the level from a 2.5% overshoot. Each dec is read 0.1 ns before and 0.5 ns after the next ph2 rise and must equal the expected value at both instants. A last period runs with cmp_en low.

| Item | Value |
|---|---|
| Netlists | spice/wg_comparator.spice (sha256 1f6cf3ad7f48...), spice/wg_clkgen.spice (c5e0f356b60a...) |
| Bench | benches/comparator.sp (ec66f7383dca...) |
| Simulator | ngspice-45, one thread, schematic, kit models through signoff |
| Run time | about 90 s a corner |

## Results

These figures were taken with the former timing, where clkc fired from a six-stage line 4.3 to 4.7 ns after ph1 rose at the slow corners. The present timing, with 50 and 100 MHz phases, is recorded in runs/clock_path.md.

resolve_ns is the worst time over the twenty decisions from clkc rising through vdd/2 until the latch outputs differ by 0.9 vdd. resolve_window_ns is the shortest time from clkc rising to the next ph2 rise, and resolve_margin_ns is a third of the window less the resolve time, which the comparator_resolve row holds at 0 or more. release_lead_ps is the time from the hold switch's NMOS gate falling through vdd/2 to the residue switch's NMOS gate doing the same. The kick figures are the differential difference between the residue and a replica of its network without the comparator: kick_release_mv over the end of ph2 (the residue switches open inside this window at tt and ff) and kick_off_mv over the period with cmp_en low.

| Figure | tt | ss | ss_cold | ff | ff, 1.62 V, 85 C | ss, 1.98 V, -40 C | ss, res and cap low | ff, res and cap high |
|---|---|---|---|---|---|---|---|---|
| wrong_decisions (of 20) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| resolve_ns | 0.470 | 0.661 | 0.558 | 0.309 | 0.569 | 0.391 | 0.689 | 0.312 |
| resolve_window_ns | 6.82 | 5.35 | 5.67 | 7.85 | 6.21 | 7.42 | 5.35 | 7.85 |
| resolve_margin_ns | 1.80 | 1.12 | 1.33 | 2.31 | 1.50 | 2.08 | 1.09 | 2.30 |
| release_lead_ps | 78.0 | 109.4 | 104.6 | 59.3 | 81.5 | 74.8 | 109.4 | 59.3 |
| kick_release_mv | 2.96 | 0.27 | 0.33 | 26.8 | 0.79 | 11.3 | 0.24 | 26.6 |
| kick_off_mv | 0.011 | 0.013 | 0.012 | 0.010 | 0.011 | 0.011 | 0.013 | 0.010 |
| preamp_out_v (ph1) | 1.30 | 1.21 | 1.43 | 1.42 | 1.19 | 1.41 | 1.25 | 1.41 |

The commands were `signoff sim signoff/wendel_gain.toml cmp --corner CORNER` for the four corners and `--corner ss_cold --at vdd=1.98` for ss at 1.98 V, and `signoff sim benches/crossings/crossings.toml cmp --corner NAME` for ff_hot_low, ss_rc_low and ff_rc_high.

The former comparator (no short, 25 kohm loads, 4.85 um storage capacitors) decided the four slewing periods of polarity 0 as gain high and the four of polarity 1 likewise at ss. At the end of ph2 its preamplifier outputs still differed by 44 to 107 mV in those periods, against about 2 mV after a residue that stepped. Each change was tried alone on the same bench at ss first: hold switches of 4 to 16 um (4 or 10 wrong), shorts of 2 to 8 um with the former loads (4 wrong), loads of a half without the short (4 wrong), the short with loads of a half (0 wrong at ss, 4 at ss_cold) or a third (0 at ss, 2 at ss_cold), and a 24 um short (0 at ss_cold, 10 at ss, where its release charge moved both thresholds). The smaller storage capacitors removed the last two at ss_cold.

The resolve time is at most 0.69 ns against a budget of a third of the window (1.78 ns at ss). The kick at the end of ph2 comes from the residue switches opening about 0.4 ns after ph2 falls, after the sample is taken. It reaches 27 mV at ff, on the amplifier output during calibration only, and the other channel takes the output about 0.1 ns later. With cmp_en low the residue moves by at most 0.013 mV.

## Whole circuit

`signoff sim signoff/wendel_gain.toml main --corner CORNER` on the extracted core, with this comparator and the other blocks as in commit 57ecfb9:

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| code_a, code_b | 17, 18 | 19, 19 | 14, 14 | 15, 15 |
| main.gain | 1.9954 | 1.9988 | 1.9988 | 2.0135 |
| main.residue_err_mv | 6.11 | 2.98 | 8.58 | 13.64 |

With the former comparator the same runs at ss ended at code 31 with a gain of 1.929 and at ss_cold at code 20 with 1.946.

## Waveforms at the decision instant

These waveforms were read on the former comparator (no short, 25 kohm loads). The ss_cold and ff decks were rerun with in_p, in_n, the preamplifier outputs, lat_p, lat_n, the far plates and the short's gate written out, and read at fixed instants of periods 0 and 1 (vod = -399 and -401 mV, polarity 0). "Before clkc" is 0.2 ns before clkc rises through vdd/2.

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

The bench was not run with mismatch. The offset over mismatch is in the record of the comparator offset with output offset storage, which was made on the former preamplifier (25 kohm loads, 4.85 um storage capacitors) and has not been repeated on this one, whose lower preamplifier gain refers more of the latch's offset to the residue. The block bench cmp_tb below was not rerun either. The common-mode bench (cmp_cm) was not rerun on this netlist, so the common-mode records describe the comparator without offset storage.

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
