# Comparator offset with output offset storage

wg_comparator stores the preamplifier's offset on a coupling capacitor pair between the preamplifier and the StrongARM. During ph2 the front end holds in_p and in_n at cmp_p, so the preamplifier's inputs are equal, and the latch side of the coupling capacitors (lat_p, lat_n) is held at vdd. Each capacitor then holds vdd less the preamplifier's output, amplified offset included. The lat hold opens one gate stage after the front end's hold and one stage before the residue switches. The preamplifier outputs are shorted from just after that until about 2 ns into ph1, while the far plates switch (over 100 mV between in_p and in_n at ff), and clkc fires after several output time constants. The latch sees only the change of the preamplifier outputs since the end of ph2.

The offset left is that of the StrongARM divided by the gain ahead of it, and the charge that the front end's hold switches release. This record gives it over 10 fixed-seed mismatch samples at tt and ss_cold.

## Residue short on cmp_p

The residue short across in_p and in_n now has its n-well on cmp_p (spice/wg_comparator.spice, sha256 15e24f8e3ed0...), so that it conducts at ss, -40 C and 1.62 V. The offset was rerun with a new deck on this netlist and, over the same seeds, on the netlist before the change (b3ceee0817e8..., the short's body at vdd).

The deck is a scratch copy of the cmp_cm run deck that signoff writes (build/h_clock/ccm2_tt and ccm2_sscold), cut to a residue common mode of 0.9 V, with a bracket of 20 mV either side of each compare level, 11 bisection steps, `MC_MM_SWITCH=1` and `.option seed=N` for N = 1 to 10. The "before" cells differ from the "after" cells in the short's body node alone. Each sample ran alone with ngspice-45 on one thread, at most two at a time, under build/h_clock/off2 (make.py writes a sample's deck, run.sh runs it). A sample takes about 75 s at tt and 90 s at ss_cold. Every bracket held a decision change, and the magnitude stayed within 0.6 mV of 400 mV.

| Seed | tt, body at vdd (mV) | tt, body on cmp_p (mV) | ss_cold, body at vdd (mV) | ss_cold, body on cmp_p (mV) |
|---|---|---|---|---|
| 1 | +2.55 | +2.57 |  | +3.01 |
| 2 | +2.80 | +2.82 | +3.23 | +3.24 |
| 3 | +0.71 | +0.71 |  | +0.98 |
| 4 | +1.72 | +1.74 | +2.04 | +2.05 |
| 5 | +8.08 | +8.12 |  | +9.98 |
| 6 | +2.56 | +2.60 |  | +3.77 |
| 7 | +2.10 | +2.14 |  | +1.98 |
| 8 | -2.80 | -2.83 |  | -3.82 |
| 9 | +5.97 | +6.00 |  | +6.48 |
| 10 | -3.47 | -3.50 |  | -4.38 |
| Mean | +2.02 | +2.04 | | +2.33 |
| Sigma | 3.47 | 3.50 | | 4.27 |

Tying the short's body to cmp_p moves no sample by more than 0.04 mV at tt. At ss_cold the two seeds run both ways (2 and 4) moved by 0.01 mV, so the other eight were not run with the body at vdd.

The runs below were made with another deck on an earlier netlist (sha256 1f6cf3ad7f48..., before the preamplifier's tail was gated, its bias kept on and the storage hold devices widened to 2 um), and seed 4 reads -5.95 mV there against +1.72 mV here. The sigma of 3.47 mV at tt (4.27 mV at ss_cold) is therefore not a before and after of one change against 2.85 mV (3.39 mV). Which of the deck and the netlist makes the difference was not looked into. Ten samples give sigma to about 25%. 3 sigma is then 10.5 mV at tt and 12.8 mV at ss_cold, or 6.7 and 8.2 codes of 1.56 mV. The mean of about +2 mV over these ten samples is 1.8 standard errors from zero, and with mismatch off the offset is 0.00 mV (cmp_cm at tt and ss_cold).

The preamplifier gain ahead of the offset storage was not raised, and the share of each device group was not measured on this netlist.

## Earlier netlist with the present preamplifier

The preamplifier now has loads of a third (res_high_po w=1, l=29), three times the tail current, 3.5 um storage capacitors and a short across in_p and in_n during the hold (spice/wg_comparator.spice, sha256 1f6cf3ad7f48...), so that its stored offset has settled while the residue slews (runs/comparator_cmp.md). Its gain is lower, so more of the StrongARM's offset reaches the residue. The same deck and seeds were run on this netlist, with the cells and corner files as signoff writes them for the cmp bench (build/cmp3), one ngspice thread a sample, two at a time, under build/cmp_off3.

| Seed | tt (mV) | ss_cold (mV) |
|---|---|---|
| 1 | -0.12 | -0.53 |
| 2 | +4.07 | +4.22 |
| 3 | +3.06 | +3.57 |
| 4 | -5.95 | -7.01 |
| 5 | -1.59 | -2.49 |
| 6 | +2.44 | +2.87 |
| 7 | -0.85 | -2.16 |
| 8 | +1.03 | +1.76 |
| 9 | -0.37 | -0.40 |
| 10 | -1.12 | -1.01 |
| Mean | +0.06 | -0.12 |
| Sigma | 2.85 | 3.39 |

With mismatch off the offset is 0.00 mV at both corners. Every bracket held a decision change, and the magnitude stayed within 0.07 mV of 400 mV in every sample. 3 sigma is 8.6 mV (5.5 codes of 1.56 mV) at tt and 10.2 mV (6.5 codes) at ss_cold, against 5.6 and 7.7 mV on the former preamplifier below.

## Former preamplifier

The rest of this record describes the former preamplifier (loads l=87, a quarter of the present tail current, 4.85 um storage capacitors, no short).

## Run

The deck is the one of the comparator offset record at tt: a scratch copy of benches/blocks/comparator_cm.sp, cut to a residue common mode of 0.9 V, with a bracket of 20 mV either side of each compare level and 11 bisection steps (20 uV). Each sample's deck carries the kit's corner files as signoff writes them, `MC_MM_SWITCH=1` and `.option seed=N` for N = 1 to 10, and was run alone with ngspice-45 on one thread, at most two at a time. The decks and scripts stayed under build/ and are not kept in the project.

The offset is (threshold in polarity 1 + threshold in polarity 0) / 2. With mismatch off, the same deck gives 0.00 mV at tt and at ss_cold.

| Item | Value |
|---|---|
| Netlist | spice/wg_comparator.spice (sha256 e826ea61175d..., the same devices as the runs, whose comments were edited after them), spice/wg_clkgen.spice (c5e0f356b60a...) |
| Corners | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) |
| Run time | about 40 s a sample at tt, 55 s at ss_cold |

## Results

| Seed | tt (mV) | ss_cold (mV) |
|---|---|---|
| 1 | +2.20 | +3.38 |
| 2 | +2.71 | +4.36 |
| 3 | +0.44 | +0.66 |
| 4 | +1.25 | +1.55 |
| 5 | +2.88 | +4.07 |
| 6 | +3.25 | +5.02 |
| 7 | +3.94 | +4.53 |
| 8 | -0.63 | -0.85 |
| 9 | -0.79 | -0.67 |
| 10 | -1.34 | -1.76 |
| Mean | +1.39 | +2.03 |
| Sigma | 1.88 | 2.55 |

Every bracket held a decision change, and the magnitude stayed within 0.21 mV of 400 mV in every sample. The previous front end, without storage, gave 3.58 mV sigma at tt over the same seeds (comparator offset record at tt). The means are not systematic: with mismatch off the offset is 0.00 mV at both corners, and the same seeds draw the same devices at both corners.

With 1.88 mV sigma, 3 sigma is 5.6 mV or 3.6 codes of 1.56 mV at tt. At ss_cold it is 7.7 mV or 4.9 codes. Neither meets 1.5 mV sigma.

## Where the offset comes from

Each device below was given a 10 mV gate offset (a source in series with its gate) in a copy of the netlist with mismatch off, and the threshold shift at the residue was read with the same deck at tt. The sigma column scales the shift by the kit's matching constant for the device's area, for a pair.

| Device | Shift per 10 mV (mV) | Device sigma (mV) | Part of the offset, pair (mV) |
|---|---|---|---|
| Cross-coupled NMOS, lvt 6/0.3 | 1.85 | 4.1 | 1.06 |
| StrongARM input, 2/0.3 x 2 (before the third finger) | 2.09 | 4.3 for the pair | 0.9, about 0.75 with three fingers |
| Front-end hold PMOS, lvt 2/0.35 | 0.27 | 13.0 | 0.50 |
| Preamplifier input, lvt 5/0.5 x 2 | 0.50 | 3.5 for the pair | 0.17 |
| Cross-coupled PMOS, lvt 2/0.35 (2/0.15 NMOS version) | below 0.1 | 13.0 | below 0.2 |

The StrongARM's input pair works at a large overdrive (its gates sit near vdd), so the cross-coupled pair's mismatch reaches its input almost one to one, and the gain ahead of it is small. At tt the residue reaches lat_p - lat_n with a gain of about 4.8 (from the input-pair row). At ss_cold the waveform gives about 3.3, because the preamplifier's own gain (pre_p - pre_n over in_p - in_n just before clkc) is 4.4 there against 9.2 at ff. Its bias current is set by a resistor from vdd into a diode, so it falls with the supply and with the higher Vgs at -40 C, and the voltage across its loads falls from 0.49 V at tt to 0.18 V at ss_cold.

## Variants tried

| Change | Result |
|---|---|
| Storage only, cross-coupled NMOS 2/0.15, two input fingers | 2.75 mV sigma at tt (10 samples) |
| Cross-coupled NMOS 6/0.3 and three input fingers (the netlist) | 1.88 mV at tt, 2.55 mV at ss_cold |
| Cross-coupled NMOS 3/0.6 | seeds 1 and 6 at tt rose from 2.20 and 3.25 to 2.88 and 3.56 mV, so the run was stopped |
| lat_p, lat_n held at cmp_p (1.1 V) | 5 of 12 wrong decisions in the cmp bench at ss_cold |
| Front-end hold PMOS regular-Vt | 6 of 12 wrong at ss_cold |
| That and preamplifier loads l=120 | 2 of 12 wrong at tt, 6 at ss_cold |

## Not run

Ten samples give sigma to about 25%. The offset was not run at ss, ff or the crossings, nor at a residue common mode other than 0.9 V. The contributions were measured at tt only. A bias current for the preamplifier that does not follow the supply, or a second gain stage ahead of the coupling capacitors, was not tried.
