# Comparator decisions and resolve time

wg_comparator samples the residue at the end of ph2 and compares it with the DC compare level during ph1. During ph2 the latch-side plates (in_p, in_n) are held at cmp_p while the far plates track outp and outn. The latch side is released on the fall of p2e, and two gate stages later the far plates leave the residue, before the other channel drives it. During ph1 the far plates take the compare level, crossed per polarity, and the latch side moves by the compare level minus the sampled residue. The preamplifier drives the StrongARM through a coupling capacitor pair whose latch side (lat_p, lat_n) is held at vdd during ph2, which stores the preamplifier's offset, and is released one stage after in_p and in_n. The preamplifier outputs are shorted from just after that release until the far plates have settled, and clkc then fires the StrongARM, which the next ph2 clears. The SR latch holds dec from the decision through the next ph2 rise.

During the hold, in_p and in_n are also shorted together, so the far plates' motion while the residue slews leaves no difference between them that the preamplifier would have to follow back before its offset is stored. The short is a regular-Vt PMOS whose n-well is tied to cmp_p, so that it still conducts at ss, -40 C and 1.62 V.

## Run

You repeat each run from the project root with `signoff sim signoff/wendel_gain.toml cmp --corner CORNER`. A run without `--at fphase` makes the decisions with 50 MHz and with 100 MHz phases, and `--at fphase=100e6` makes only the second. The crossings add `--at vdd=1.62 --at temp=85` to ff and `--at vdd=1.98` to ss_cold.

benches/comparator.sp holds wg_comparator and wg_clkgen with the phase loads of the samplers and the core (200 fF on p1 and p2, 30 fF on p1e and p2e). The phases come from 50 ohm sources with 100 ps edges and 0.5 ns of non-overlap, cmp_p and cmp_n through 200 ohm, and pol and cmp_en through sky130_fd_sc_hd__buf_2 cells, changing just after ph2 rises as the logic changes them. The residue is driven through 300 ohm with 500 fF per side, a stand-in for the amplifier's output. It holds the tested vod from the start of ph2 until 0.5 ns after ph2 falls and then the opposite vod, as the other channel would. Twelve decisions are made at vod = -399 and -401 mV in polarity 0 and +401 and +399 mV in polarity 1, each at a residue common mode of 0.90, 0.85 and 0.95 V, so every decision changes dec. Eight more take the same levels at 0.90 V on a residue that starts from the other channel's zero and slews to its level during ph2, as the extracted core drives it during calibration at ss (85 C, 1.62 V), four of them approaching the level from a 2.5% overshoot. The slew ends about 1.9 ns before ph2 falls with 50 MHz phases and about 1 ns with 100 MHz phases. Each dec is read 0.1 ns before and 0.5 ns after the next ph2 rise and must equal the expected value at both instants. A last period runs with cmp_en low.

| Item | Value |
|---|---|
| Netlists | spice/wg_comparator.spice (sha256 15e24f8e3ed0...), spice/wg_clkgen.spice (13c22f001803...) |
| Bench | benches/comparator.sp (bf8949954b84...) |
| Simulator | ngspice-45, one thread, schematic, kit models through signoff |
| Run time | about 2 minutes a corner for both rates |

## Results

resolve_ns is the worst time over the twenty decisions from clkc rising through vdd/2 until the latch outputs differ by 0.9 vdd. resolve_window_ns is the shortest time from clkc rising to the next ph2 rise, and resolve_margin_ns is a third of the window less the resolve time, which the comparator_resolve rows hold at 0 or more. clkc_after_ph1_ns is the latest clkc rise after the ph1 pin edge. release_lead_ps is the time from the hold switch's NMOS gate falling through vdd/2 to the residue switch's NMOS gate doing the same. The kick figures are the differential difference between the residue and a replica of its network without the comparator: kick_release_mv over the end of ph2 (the residue switches open inside this window at tt and ff) and kick_off_mv over the period with cmp_en low. The runs are r2b_CORNER under build/h_clock.

| Figure | tt 50 | tt 100 | ss 50 | ss 100 | ss_cold 50 | ss_cold 100 | ff 50 | ff 100 |
|---|---|---|---|---|---|---|---|---|
| wrong_decisions (of 20) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| clkc_after_ph1_ns | 1.45 | 1.45 | 2.12 | 2.12 | 1.99 | 1.99 | 1.00 | 1.00 |
| resolve_ns | 0.437 | 0.460 | 0.760 | 0.756 | 0.549 | 0.597 | 0.299 | 0.307 |
| resolve_window_ns | 8.55 | 3.55 | 7.88 | 2.88 | 8.01 | 3.01 | 9.00 | 4.00 |
| resolve_margin_ns | 2.41 | 0.72 | 1.87 | 0.20 | 2.12 | 0.41 | 2.70 | 1.03 |
| release_lead_ps | 77.9 | 77.9 | 109.0 | 109.1 | 104.4 | 104.4 | 58.8 | 58.8 |
| kick_release_mv | 0.52 | 0.51 | 0.027 | 0.031 | 0.022 | 0.024 | 26.6 | 26.6 |
| kick_off_mv | 0.011 | 0.011 | 0.013 | 0.013 | 0.012 | 0.012 | 0.010 | 0.010 |
| preamp_out_v (ph1) | 1.33 | 1.35 | 1.23 | 1.28 | 1.44 | 1.45 | 1.44 | 1.45 |

Every decision is right at the four corners and both rates. With the short's body at vdd, the same bench made two decisions wrong at ss_cold with 100 MHz phases (the slewing periods 12 and 17), because in_p - in_n was still about -1 mV at the release. The slowest resolve is now 0.76 ns at ss, against 0.68 ns with the former short, so the margin at ss with 100 MHz phases is 0.20 ns. The kick at the end of ph2 comes from the residue switches opening after the sample is taken. It reaches 27 mV at ff, on the amplifier output during calibration only, and the other channel takes the output about 0.1 ns later.

## Preamplifier short at the start of ph2

The preamplifier's output short is decoded from lat_hold_b and a delayed, inverted p1. p1 falls before p2e rises, so the short is on for about 128 ps at the start of each ph2 at ss_cold with 100 MHz phases, until the lat hold starts. The waveform was read in a copy of the cmp bench with node probes added for one run (dbg2_sscold100, schematic, the bench restored afterwards). pre_p - pre_n is read at fixed times before the lat hold opens, which is the storage instant.

| Reading, ss_cold, 100 MHz | Stepped residue (periods 1 to 11) | Slewing residue (periods 12 to 19) |
|---|---|---|
| Short on at the start of ph2 | 127 to 128 ps, gate at -0.09 V | 128 ps |
| pre_p - pre_n just before the short | 138 to 159 mV | 156 to 159 mV |
| pre_p - pre_n 0.2 ns after the lat hold starts | 0.3 to 28 mV | 13 to 29 mV |
| pre_p - pre_n 2 ns before the storage instant | below 0.71 mV (20 mV in period 6) | 41 to 69 mV |
| pre_p - pre_n 0.3 ns before the storage instant | below 0.22 mV (0.88 mV in period 6) | 0.97 to 5.7 mV |
| Short's gate at the storage instant | 1.73 V (off) | 1.73 V (off) |

The short only speeds the return of the preamplifier outputs after the decision, and it is off from 128 ps into ph2 until after the storage instant. What is stored follows the residue, not the short. The slewing periods store a few mV at the preamplifier output because the residue is still settling, which is the lag that the front-end short was added for, and they are decided right. dec was right 0.1 ns before and 0.5 ns after every ph2 rise at the four corners and both rates.

## Whole circuit

These runs were made with the former timing, where clkc fired 4.3 to 4.7 ns after ph1 rose at the slow corners, and the former residue short.

`signoff sim signoff/wendel_gain.toml main --corner CORNER` on the extracted core, with this comparator and the other blocks as in commit 57ecfb9:

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| code_a, code_b | 17, 18 | 19, 19 | 14, 14 | 15, 15 |
| main.gain | 1.9954 | 1.9988 | 1.9988 | 2.0135 |
| main.residue_err_mv | 6.11 | 2.98 | 8.58 | 13.64 |

With the former comparator the same runs at ss ended at code 31 with a gain of 1.929 and at ss_cold at code 20 with 1.946.

## Waveforms at the decision instant

These waveforms were read on an earlier comparator (no short, 25 kohm loads) with the former timing. The ss_cold and ff decks were rerun with in_p, in_n, the preamplifier outputs, lat_p, lat_n, the far plates and the short's gate written out, and read at fixed instants of periods 0 and 1 (vod = -399 and -401 mV, polarity 0). "Before clkc" is 0.2 ns before clkc rises through vdd/2.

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

The bench was not run at the crossings or with mismatch on this netlist. The offset over mismatch is in the record of the comparator offset, which was made with the residue short's body at vdd and has not been repeated since the body was tied to cmp_p. The whole circuit was not rerun with this comparator.

## Block bench

benches/blocks/comparator_tb.sp (row-less bench cmp_tb) runs ten decisions 5 mV either side of both compare levels and at +-500 mV and 0 V, with the same sources and 50 MHz phases, and measures the disturbance of the residue over one period. You run it with `signoff sim signoff/wendel_gain.toml cmp_tb --corner CORNER` (runs ctb2_tt and ctb2_sscold, schematic, on the present netlists).

| Figure | tt | ss_cold |
|---|---|---|
| Decisions correct | 10 of 10 | 10 of 10 |
| clkc rise to dec, ps | 335 | 492 |
| Kick when the far plates join the residue at ph2 start, differential / common mode, mV | 15.6 / 12.9 | 13.6 / 6.9 |
| Kick over 0.15 ns from the p2e fall, mV | 0.52 | 1.28 |
| Kick from the latch firing, mV | 0.020 | below 0.001 |
| Kick with cmp_en low, mV | 0.011 | 0.012 |

The kick at ph2 start is the charge that the far plates, left at the compare level, share with the residue. The amplifier has the rest of ph2 to settle it. The kick after the p2e fall was 0.24 and 0.18 mV with the former timing. Why it rose was not looked into.
