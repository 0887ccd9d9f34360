# Clock path, amplify-switch drive and comparator timing

wg_clkgen now gives each late phase (p1, p2) an early rise and a late fall. The rise comes from the fast copy of the pin, four gate stages from the pin, so the amplify switches close early in the phase. The fall comes through one more inverter after the fast copy, two stages behind the early phase's fall, so the top-plate switch still opens before the bottom plates. The early phases (p1e, p2e) rise with the delayed copy and fall with the fast one, as before. In wg_sampler the PMOS gates of the amplify switches (amp_off) take the first inversion of amp, so the top-plate switch onto ainp and ainn is one stage from p2 and the vcm switches two.

The comparator clock fires from a shorter delay line (two inverters at L = 1 um and two at 0.5 um) about 2.1 ns after ph1 rises at ss, and the preamplifier's short after the hold release ends about 0.9 ns after ph1 rises (two inverters at L = 0.5 um instead of 1 um). The preamplifier's bias now stays on, and its tail is gated by en through a series device, because a bias gated by en was still settling in the first decision. The offset storage's hold devices on lat_p and lat_n are 2 um wide instead of 0.5 um.

## Edge to amplify switch

Bench sampler_tb (schematic, both channels with wg_clkgen and wg_bias), period 2. Each gate is timed through vdd/2 from the ph2 pin through vdd/2. The gap is the time from the last amplify switch of one channel opening to the first of the other closing, in both directions.

```
signoff sim signoff/wendel_gain.toml sampler_tb --corner CORNER --out build/h_clock/stb2_CORNER
```

| Figure (ps) | ss, before | ss | ss_cold | tt | ff |
|---|---|---|---|---|---|
| ph2 pin to p2 rise | 730 | 301 | 297 | 222 | 168 |
| ph2 pin to p2 fall | 737 | 479 | 480 | 341 | 255 |
| ph2 pin to top-plate switch on (amp_off falls) | 988 | 409 | 407 | 299 | 218 |
| ph2 pin to vcm switches on (amp_on rises) | 906 | 523 | 528 | 381 | 278 |
| Gap between the channels' amplify switches, 2 to 1 and 1 to 2 | 366, 359 | 144, 135 | 172, 162 | 254, 252 | 322, 320 |
| p1e and p2e fall ahead of p1 and p2 | | 152 / 169 | 144 / 155 | 106 / 118 | 69 / 80 |
| Top-plate reset opens ahead of the signal switch | | 189 | 192 | 134 | 93 |
| Amplify switches close after the signal switch opens | | 406 | 401 | 441 | 453 |

The top-plate switch is on about 0.41 ns after the pin edge at ss, and the vcm switches about 0.52 ns. The early phase now leads by two gate stages, so the top plate opens only 93 ps ahead of the signal switch at ff, against 248 ps before.

## Comparator at both rates

Bench cmp (schematic). `--at fphase=100e6` runs the same twenty decisions with 100 MHz phases. The slewing residues of periods 12 to 19 are compressed into the shorter ph2, so the level is reached about 1 ns before ph2 falls instead of 1.9 ns. clkc_after_ph1_ns is the latest clkc rise after the ph1 pin edge.

```
signoff sim signoff/wendel_gain.toml cmp --corner CORNER [--at fphase=100e6] --out build/h_clock/cmp6_NAME
```

| Figure | tt 50 | tt 100 | ss 50 | ss 100 | ss_cold 50 | ss_cold 100 | ff 50 | ff 100 |
|---|---|---|---|---|---|---|---|---|
| wrong_decisions (of 20) | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 |
| clkc_after_ph1_ns | 1.45 | 1.45 | 2.12 | 2.12 | 1.99 | 1.99 | 1.00 | 1.00 |
| resolve_ns | 0.437 | 0.460 | 0.677 | 0.678 | 0.547 | 0.617 | 0.298 | 0.306 |
| resolve_window_ns | 8.55 | 3.55 | 7.88 | 2.88 | 8.01 | 3.01 | 9.00 | 4.00 |
| resolve_margin_ns | 2.41 | 0.72 | 1.95 | 0.28 | 2.12 | 0.39 | 2.70 | 1.03 |

These figures are from the runs cmp6_NAME, with the residue short's body at vdd. At ss_cold with 100 MHz phases the two slewing periods that end at the compare level without an overshoot (12 and 17) were decided wrong. The latch-side nodes were held during ph2 by the 2 um lvt PMOS alone, since the residue short (a regular-Vt PMOS at 1.1 V with its body at vdd) barely conducted at -40 C, and in_p - in_n decayed with about 0.5 ns after the residue stopped moving. It was still about 1 mV at the release. With the short's n-well tied to cmp_p, every decision is right at the four corners and both rates (runs r2b_CORNER, recorded in runs/comparator_cmp.md).

## Attempts

| Run | Change | Result |
|---|---|---|
| stb0_ss, cmp0_ss | former netlists, with the switch timing added to sampler_tb | amp_off 988 ps, amp_on 906 ps after the pin at ss; cmp 0 wrong, clkc 4.65 ns after ph1 |
| stb1_ss, cmp1_ss | late phases rise from the fast copy, fall through an L = 0.25 um inverter; amp_off one stage from amp; clkc line of two L = 1 um inverters | amp_off 408 ps, but only 6 to 14 ps between the channels' switches, because the fall lagged by 310 ps; clkc 1.5 ns after ph1, before the preamplifier's short had ended, 3 wrong |
| stb2_ss, cmp2_ss | delay inverter at L = 0.15 um; clkc line of four inverters; preamplifier short ended by two L = 0.5 um inverters | gap 135 to 144 ps; clkc 2.12 ns after ph1; 1 wrong, the first decision after en rises |
| cmp3_ss, cmp3_ss100 | node probes added to the bench for one run | the bias node was at 0.57 V against 0.68 V settled in the first decision; at 100 MHz three wrong (first decision and two slewing periods) |
| cmp4_ss, cmp4_ss100 | bias always on and the tail gated; residue short 16 um | first decision right, but both thresholds moved by about 0.6 mV (2 wrong at 50 MHz), as the release charge of a wider short does |
| cmp5_ss, cmp5_ss100 | residue short back to 8 um | 0 wrong at 50 MHz; 2 wrong at 100 MHz, periods 12 and 17 (slewing) |
| cmp6 | storage hold devices 0.5 to 2 um (the netlist as it stands) | 0 wrong at tt, ss and ff at both rates and at ss_cold 50; 2 wrong at ss_cold 100 (slewing) |
| cmpdbg_sscold100 | node probes for one run | in_p - in_n still -26.7 mV 1.5 ns before the release and -1.07 mV at it, decaying with about 0.5 ns; the residue short (regular-Vt PMOS) barely conducts at -40 C, so in_p and in_n are held only by the 2 um lvt PMOS |
| cmp7, cmp8 | front-end hold PMOS 2 to 6 um, then also a stronger driver on reset_off | slewing periods right at ss_cold 100, but the two decisions at 0.95 V residue common mode wrong; withdrawn to cmp6 |
| r2a_sscold100, r2a_ss | residue short as an lvt PMOS, 8/0.35 um | 10 wrong at ss_cold 100, ss 50 and ss 100: every decision of polarity 0 read 1 and of polarity 1 read 0, so both thresholds moved outwards by more than 1 mV. The larger release charge splits between in_p and in_n by the residue switches' Ron, which differs between 0.7 and 1.1 V; withdrawn |
| r2b_CORNER | residue short back to the regular-Vt 8/0.15 um device, its n-well on cmp_p instead of vdd | 0 wrong at tt, ss, ss_cold and ff at 50 and 100 MHz; resolve margin 0.20 ns at ss with 100 MHz phases (0.28 ns before) |
| dbg2_sscold100 | node probes in a copy of the cmp bench for one run | the preamplifier's output short is on for 128 ps at the start of ph2 and off at the storage instant (runs/comparator_cmp.md) |
| ctb2_tt, ctb2_sscold | cmp_tb on the present netlists | 10 of 10 right at both corners (runs/comparator_cmp.md) |
| ccm2_tt, ccm2_sscold | cmp_cm on the present netlists | threshold shift over common mode 0.063 mV at tt and 0.23 mV at ss_cold, against 0.023 and 0.039 mV with the short's body at vdd (the cmp_cm records) |
| sch2_tt, sch2_sscold | sampler_channel with the ac probe's vctl fixture set from the transient, schematic core | 12.28 and 13.77 fF on ainp, memory 1.42 and 1.35% (runs/sampler_channel.md) |
| off2 | offset over 10 seeds at tt and ss_cold, body of the short at vdd and on cmp_p | sigma 3.47 and 3.50 mV at tt, 4.27 mV at ss_cold on cmp_p (runs/comparator_offset.md). The first launch failed at once, because a one-value compose in the cut deck gave a scalar that the loop indexed, and was repeated with the level set directly |

## Whole circuit

Extracted core, the other blocks as schematics from this tree.

| Run | Command | Figures |
|---|---|---|
| settle, tt, 100 MHz | `signoff sim signoff/wendel_gain.toml settle --corner tt --at fphase=100e6 --out build/h_clock/settle100_tt` | calibration done at 705.6 ns; err_mv 44.6 (ch1 35.9); memory_mv 15.0; gain drift 0.005% |
| settle, ss, 100 MHz | `signoff sim signoff/wendel_gain.toml settle --corner ss --at fphase=100e6 --out build/h_clock/settle100_ss` | calibration done at 705.7 ns; err_mv 279.4 (ch2 268.9); memory_mv 18.7; gain drift 0.35% |
| main, ss, 50 MHz | `signoff sim signoff/wendel_gain.toml main --corner ss --out build/h_clock/main_ss` | code_a 17, code_b 18, code 18; gain 1.9895 to 1.9906; residue error 4.91 mV; power 2.36 mW; start-up 119 ns; gain drift 0.044% |

The settling error at 100 MHz is the present core's, which is being reworked for speed. At tt it was 140.5 mV with the former clock path.

## Not run

The cmp bench was not run at the crossings (ff at 1.62 V and 85 C, ss at 1.98 V and -40 C, ss_cold with low resistance and capacitance). cmp_tb and cmp_cm were rerun at tt and ss_cold with the short's body on cmp_p, and sampler_channel at tt and ss_cold with the schematic core (their own records). The whole circuit (settle, main) was not rerun with the short's body on cmp_p. The settle bench was not run at 50 MHz, and main only at ss.

The top plate's lead over the signal switch at ff (93 ps) was not restored. It is the two gate stages by which p1 and p2 fall after p1e and p2e, and a later fall of p1 and p2 would take the same time from the gap between the channels' amplify switches, which is the smaller margin at ss (135 ps). Removing a stage from the early phases' fall would move the comparator's sampling instant and the early phases' rise as well, and was not tried.
