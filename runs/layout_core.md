# Drawn core

wg_core is drawn by layout/wg_core.tcl, a Magic script that generates every device with the kit's generators, places the devices in rows and wires them with straight metal. Each row has its stubs (met3) going up or down to a channel of met2 tracks that it shares with the next row. The p half of each row is placed left of the centre and the n half, mirrored, right of it, so the two halves are wired alike. A p-side net and its n-side twin share one track where each stays in its own half. Nets with tracks in more than one channel join on met4 columns near the centre, a twin pair on columns mirrored about it. vdd and vss tracks and columns are 1.2 um wide.

| Rows from the bottom | Devices |
|---|---|
| Trim segments | Twelve snakes of res_high_po_0p35: on each side the five trim segments (2 to 32 legs of 27 to 28.75 um, bit 4 nearest the centre) and, outermost, the fixed segment (12 legs of 26.24 um) |
| Trim gates | The transmission gates (the bit-4 NMOS as two 4 um halves) and the five code inverters |
| RD and RF | Two rows of 16 res_high_po_2p85 units, 2.85 x 6.48 um, and a dummy at both ends of each row with both ends on vss. The p side takes the eight columns left of the centre in both rows, the n side the mirror image on the right |
| Tails | I2 (four 52/2 halves of four fingers) and its cascode (four 32.5/1 halves of five fingers), both ABBA about the centre, with the second-stage sinks, the I2 reference diode, Mcm and its 5 x 5 um capacitor |
| Followers | Min in its own p-well over deep n-well (n-well ring to vdd, p-well tap to S), then CF (3.5 x 3.5 um, outp to sp) and the Miller capacitor (8 x 8 um) beside each, mirrored about the centre |
| I1 | I1 (four 40/2 halves of four fingers, ABBA), the 40/0.5 cascodes and the second stages |
| CMFB | The sense and refresh gates and the phase inverters |
| CMFB capacitors | The CF2 capacitors with their control-side switches, CF1, Ch and Chd |

The schematic has its RD and RF units at w = 2.85, l = 6.48, a width the kit draws (868 ohm at tt in the res_high_po_2p85 model, against 866 ohm for the former 2 x 4.2 um unit in the generic model). It has no estimated wire loads, which the extracted netlist replaces. The dummy resistors are shorted, so LVS drops them. The trim segments and the fixed segment name res_high_po_0p35 in the schematic, the model Magic extracts, so drawn and schematic segments simulate alike.

Each trim gate has its bulk stub between its source and drain stubs, where every other device has the drain stub in the middle. With the gate open, a segment's end (the node between segment and gate) hangs on hundreds of kOhm from the output, and any coupling from it to S forms a slow path across RF. With source and drain stubs side by side, those nodes coupled 40.1 fF in all to sp and sn, and the step at low codes ended with a tail of a few mV (see Settling).

## RD and RF array

The 32 units form one series string from outp through RF (9 units) to sp, through RD (7 units) to rdx, and back through the n side's RD and RF to outn. Each side fills its half of both rows, with columns counted from the centre:

| Row | RF columns | RD columns |
|---|---|---|
| Upper | 3 to 7 | 0 to 2 |
| Lower | 0 to 3 | 4 to 7 |

The chain of one side starts at column 0 of the lower row, runs out to column 3, goes up and runs out to column 7 of the upper row (sp), comes down to column 7 of the lower row, runs in to column 4 and ends in the upper row from column 2 in to column 0 (rdx).

A unit is joined to the next unit of its chain by a met1 strap across the 0.48 um gap between their heads, so no internal node has a stub or a track. Each resistor has one jump between the rows. RF jumps straight up at column 3, and RD jumps from column 4 of the lower row to column 2 of the upper row on a met2 track of about 9 um in the channel between the rows, which meets the stubs of the RF jump at right angles. sp joins the outer columns of both rows, and rdx is a strap between the two inner units of the upper row. Only outp, outn, sp, sn, the four jump nodes and the dummies' vss reach that channel.

With 9 and 7 units in a half of 16, RF and RD of one side cannot share a centroid exactly. The split was chosen by the script for the closest centroids, which lie 0.127 unit pitch apart along the rows and 0.127 row pitch apart across them. The p and n sides are mirror images about the centre line. A linear gradient therefore changes the ratio RF/RD by 0.127 of its change over one unit pitch, and gives the two sides equal and opposite errors along the rows.

## Changing sizes

Every size comes from the tables at the top of the script. A change of a device's width, length or fingers, of a MIM capacitor, of the unit's width or length, of the number of RF or RD units, or of a trim segment's length or legs is a table edit, and the rows, channels and the array's split follow it.

A trim segment's leg length is derived from its schematic length and its leg count. Magic extracts a snake of n legs of length a as n a + 0.13 (n - 1) - 4.16 um. The two constants were fitted on single snakes of 2, 4, 8, 12, 16 and 32 legs with legs of 25 to 28.5 um, which follow that line to 0.01 um. The leg is rounded to 0.01 um, because the generator draws a leg off that grid differently (a 4-leg snake of 27.8125 um legs extracts as 106.12 um, one of 27.81 um legs as 107.47 um). After a change, check the extracted lengths (`signoff extract signoff/wg_core.toml wg_core`, then the res_high_po_0p35 lines of the flat netlist under build/signoff).

A device of a new kind, or a change of the number of parts of a split device, also needs its item in the netlist section of the script. A source degeneration resistor of I1, for example, needs a resistor item (a snake or a unit row, drawn like the trim segments) placed in the I1 row beside each half of I1, with the source of each m1 half moved from vdd to its own net.

The script was also run with 11 RF and 9 RD units a side (centroids 0.101 unit pitch apart) and with 8 of each (centroids together). Both drew a GDS, which was not put through DRC or LVS because the schematic has 9 and 7.

## Run

```
make layout
signoff run signoff/wg_core.toml
signoff extract signoff/wg_core.toml wg_core
make layout-picture
```

| Item | Value |
|---|---|
| Layout script | layout/wg_core.tcl (sha256 7935190084a8...), Magic 8.3.629, build/layout/wg_core.gds (35b63dad736f...) |
| Schematic | spice/wg_core.spice (38b585343771...) |
| Benches | benches/core_stab.sp (41c0e5175504...), benches/blocks/core_step.sp (7362df7c134d...), with spice/wg_bias.spice (3b2271eb31ba...) |
| Planted fault | tests/faults/layout_trim_wrong_half.patch (73beaab042f6...) |
| Tools | Netgen 1.5.321, KLayout 0.30.8, ngspice-45 on one thread, kit models through signoff |
| Run time | about 1 s for the script, 25 s for the whole sign-off with two cores, 3 to 4 min for one core_step run |

## Results

`signoff run signoff/wg_core.toml -j 1 --out build/h_layout/full3` passes: zero errors in the kit's KLayout deck and in Magic's full rules, the circuits match, and the planted fault (the n side's trim segments on outp) is refused by LVS. Every trim segment and the fixed segment extract within 0.05 um of the schematic length (53.47, 107.47, 215.47, 431.55, 863.55 and 312.15 um).

| Figure | Value |
|---|---|
| wg_core.area_um2 | 45801 (218 x 220 um drawn) |
| wg_core.wiring_fF | 1704 |

| Figure, extracted core (stab, code 16) | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| pm_local (deg), limit at least 45 | 77.8 | 82.4 | 85.6 | 74.0 |

## Capacitance

From build/extracted/wg_core.spice (`signoff extract signoff/wg_core.toml wg_core`, copied to build/h_layout/extracted_r3.spice), counted by build/h_layout/caps2.py. The internal nodes of the array are named by walking the resistor chain from outp. Values are in fF.

The 29 internal nodes of RF and RD carry 68.9 fF counting each capacitor once (70.3 fF with the former core sizes): 52.0 fF to vdd and vss, 11.0 fF between internal nodes and 5.9 fF to other nets. Most nodes see 2.2 to 2.5 fF (1.5 to 1.9 to the supplies, about 0.3 to the head two nodes on). The jump nodes rf4 and rd4 of each side see 5.1 to 6.1 fF, 1.4 fF of it from one jump to the other.

| Net | Total | To vdd and vss | Largest couplings |
|---|---|---|---|
| sp | 122.5 | 65.7 | vbn 12.45, c4 7.71, tp 6.95, outp 4.11, segment end of bit 4 3.48 |
| sn | 123.0 | 69.4 | vbn 10.60, tn 6.44, tp 6.35, dn 3.48, segment end of bit 4 3.48 |
| outp | 114.9 | 73.0 | dp 7.27, sp 4.11, CMFB capacitor plate 3.88, segment end of bit 4 3.80, vctl 3.56 |
| outn | 116.6 | 73.9 | dn 7.27, CMFB capacitor plate 3.86, segment end of bit 4 3.80, vctl 3.56, sn 3.38 |
| dp | 24.8 | 6.5 | outp 7.27, dcp 4.97, sp 3.48, vbpc 1.75, ainp 0.75 |
| dn | 24.9 | 6.5 | outn 7.27, dcn 5.12, sn 3.48, vbpc 1.75, ainn 0.75 |
| ainp | 3.8 | 0.9 | sp 2.14, dp 0.75 |
| ainn | 3.8 | 1.0 | sn 2.11, dn 0.75 |

CF and Cc join no other nets than these. The wiring adds 4.11 fF (p) and 3.38 fF (n) from out to S beside CF (about 27 fF), and 7.27 fF from D to out beside Cc (about 130 fF). sn couples 6.35 fF to tp, while sp couples 0.05 fF to tn, so the tail wiring is not symmetric between the sides.

Coupling from each segment end (between segment and gate) to S, fF:

| Bit, side | 4p | 4n | 3p | 3n | 2p | 2n | 1p | 1n | 0p | 0n | Sum |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Drain stub in the middle (first drawing) | 4.64 | 4.54 | 3.62 | 3.64 | 5.21 | 5.22 | 3.26 | 3.27 | 3.32 | 3.36 | 40.1 |
| Bulk stub in the middle (as drawn) | 3.48 | 3.48 | 1.78 | 1.80 | 1.35 | 1.37 | 1.31 | 1.33 | 1.36 | 1.43 | 18.7 |

Moving the bulk stub raised sp's capacitance to the supplies from 56.4 to 65.7 fF and lowered its total from 124.6 to 122.5 fF. Moving it on every device instead (a copy of the script under build/h_layout/fix) gave 18.9 fF of segment coupling but 133.4 fF on sp, so it was not kept.

## Settling

core_step, 1 V output step, step_err_mv (the larger difference between the normal phase end and the held end, at most 4 mV at ss and ss_cold). Extracted: `signoff sim signoff/wendel_gain.toml core_step --corner CORNER --at code=CODE --out build/h_layout/OUT`. Schematic: the same with `--schematic`, out folder cs_sch_CORNER_CODE. The other blocks are schematic in both.

| Corner | Code | Extracted step_err_mv | Schematic step_err_mv | Extracted peak / held (mV) | Schematic peak / held (mV) | Extracted run |
|---|---|---|---|---|---|---|
| ss | 0 | 1.65 | 3.94 | 529.9 / 530.9 | 528.5 / 532.3 | fixb_ss_0 |
| ss | 16 | 4.38 | 2.14 | 519.1 / 494.2 | 497.9 / 495.4 | cs2_ss_16 |
| ss | 31 | 0.83 | 1.38 | 588.2 / 467.3 | 496.9 / 468.3 | cs2_ss_31 |
| ss_cold | 0 | 7.21 | 5.97 | 518.2 / 524.9 | 521.0 / 526.8 | fixb_ss_cold_0 |
| ss_cold | 16 | 2.22 | 1.38 | 486.1 / 488.0 | 488.4 / 489.7 | cs2_ss_cold_16 |
| ss_cold | 31 | 0.98 | 0.21 | 554.8 / 460.9 | 462.3 / 462.5 | cs2_ss_cold_31 |
| tt | 16 | 3.32 | 0.11 | 561.4 / 497.5 | 516.6 / 498.9 | cs2_tt_16 |
| ff | 16 | 1.53 | 0.11 | 619.7 / 498.2 | 548.5 / 499.8 | cs2_ff_16 |

The peak is the furthest the held step's output goes in its normal phase, the held value its level 100 ns after the normal end, each for the channel with the larger overshoot. The runs at ss and ss_cold at code 0 were made on build/h_layout/fixb/wg_core.gds, a copy of the script's drawing whose extracted netlist is identical to that of build/layout/wg_core.gds.

The held levels of drawn core and schematic agree within 0.4% at every point run, so the trim segments and the array extract at their schematic values.

At code 0 the drawn core now ends within 2.3 mV of its schematic (1.65 against 3.94 mV at ss, 7.21 against 5.97 mV at ss_cold). At ss_cold both end over the 4 mV aimed at, the schematic too.

At codes 16 and 31 the drawn core overshoots where its schematic barely does. At code 31 the 1 V step peaks at 588 mV for 467 mV held at ss (schematic 497 mV) and at 555 mV for 461 mV at ss_cold. The overshoot has decayed by the phase end, so step_err_mv stays under 1 mV there, but at ss and code 16 the phase ends 4.38 mV high, over the 4 mV aimed at. At code 16 the step overshoots by 13% at tt and 24% at ff, against 4% and 10% for the schematic, and tt ends 3.3 mV from its schematic. Codes 0 and 31 at tt and ff were not run. Copies of the extracted netlist without the capacitors on some nets (build/h_layout/mkvar.py), each named with `extracted` in a copy of signoff/wendel_gain.toml, at ss and code 31 (`signoff sim build/h_layout/wg_v3_VARIANT.toml core_step --corner ss --at code=31 --out build/h_layout/v3_VARIANT_ss_31`), show where it comes from:

| Capacitors removed (ss, code 31) | Removed, fF | step_err_mv | Peak / held (mV) |
|---|---|---|---|
| None (as drawn) | 0 | 0.83 | 588.2 / 467.3 |
| Every capacitor on sp and sn | 245.3 | 3.35 | 516.2 / 467.4 |
| Every capacitor on outp, outn, dp, dn, gp and gn | 276.8 | 7.43 | 625.2 / 467.9 |
| Schematic | | 1.38 | 496.9 / 468.3 |

The wiring capacitance on S (about 122 fF a side, 66 to 69 fF of it to vdd and vss, the rest mostly to vbn, the code line c4, the tail nodes, the segment ends and the output) gives the feedback divider a lead that CF, sized on the schematic's S capacitance, does not balance. The lead grows with the code, because a higher code lowers the effective RF while RD and the S capacitance stay. Removing it brings the peak within 20 mV of the schematic's. The output and Miller nodes' wiring works the other way. sp and sn have tracks in four channels (trim gates, array, tails, followers) and a spine column, and the longest, in the trim gates' channel, runs from the fixed segment at the outer edge to the centre. Shorter S wiring, for example with the trim gates gathered nearer the centre, could cut it. CF and the other sizes were left as the schematic has them.

## Earlier attempts

### Reworked core, first drawing

The first drawing of the reworked sizes took each leg length straight from the fit, unrounded. LVS refused it: bits 3 and 2 extracted as 106.12 and 212.76 um for 107.47 and 215.48 um, and the fixed segment as 313.26 um (`signoff extract signoff/wg_core.toml wg_core`). Single snakes generated and extracted in Magic (build/h_layout/snake) showed that the fit holds exactly on a 0.01 um leg grid and that a leg off that grid is drawn differently, so the script now rounds the leg.

The next drawing failed DRC twice in each deck (via2 spacing, `signoff run signoff/wg_core.toml -j 2 --out build/h_layout/full1`): two vss stubs landed 0.3 um apart on the vss track above the followers, each with its own via2. The script now leaves out a via2 within 0.48 um of another of its net on the same track, since such stubs are joined on met3.

That drawing then passed (`--out build/h_layout/full2`, area 45801 um2, wiring 1674 fF, pm_local 77.6, 82.2, 85.4 and 73.8 deg at tt, ss, ss_cold and ff). It had the drain stub of each trim gate between source and bulk, and its segment ends coupled 40.1 fF to S. core_step on it (extracted, out folders cs_CORNER_CODE):

| step_err_mv, first drawing | Extracted | Schematic |
|---|---|---|
| ss, code 0 | 8.17 | 3.94 |
| ss, code 16 | 0.52 | 2.14 |
| ss, code 31 | 1.49 | 1.38 |
| ss_cold, code 0 | 12.46 | 5.97 |
| ss_cold, code 16 | 5.73 | 1.38 |
| ss_cold, code 31 | 0.67 | 0.21 |

At code 0 the drawn core rose faster than its schematic for the first 4 ns (-468 against -438 mV 4 ns before the phase end at ss) and then crept, 7 mV short at the phase end. Capacitors were taken out of copies of the extracted netlist (build/h_layout/mkvar.py), each named with `extracted` in a copy of signoff/wendel_gain.toml, at ss and code 0 (`signoff sim build/h_layout/wg_var_VARIANT.toml core_step --corner ss --at code=0 --out build/h_layout/var_VARIANT_ss_0`):

| Capacitors removed (ss, code 0) | Removed, fF | step_err_mv |
|---|---|---|
| None | 0 | 8.17 |
| Every capacitor on sp and sn | 249.9 | 4.39 |
| Only those from the ten segment ends to sp and sn | 40.1 | 3.69 (ends 3.7 mV above the held value) |

The segment ends' coupling to S accounts for the whole difference. With a gate open, the segment's end reaches the output only through the segment (54 to 955 kOhm), so its coupling to S is a path across RF with time constants of about 1 to 3 ns. That path is absent from the schematic and longest at code 0, where every gate is open. Putting the bulk stub between the source and drain stubs of the trim gates (a copy of the script under build/h_layout/fixb) cut the coupling to 18.7 fF, and core_step read 1.65 mV at ss and 7.21 mV at ss_cold at code 0 (`signoff sim build/h_layout/wg_fixb.toml core_step --corner CORNER --at code=0 --out build/h_layout/fixb_CORNER_0`). The script took that change, and its extracted netlist is identical to the copy's, so those two runs stand for the present drawing.

### Strap-joined array, former core sizes

The drawing below had the former core sizes (I1 40/2, I2 80/2 with a 50/1 cascode, Cc 9 x 9 um, no CF, no fixed segment, trim segments of 48.8 to 795 um on the generic res_high_po).

#### Run

```
make layout
signoff run signoff/wg_core.toml
```

| Item | Value |
|---|---|
| Layout script | layout/wg_core.tcl (sha256 4e9a80fbb25d...), Magic 8.3.629, build/layout/wg_core.gds |
| Schematic | spice/wg_core.spice (b07414aab6a3...) |
| Bench | benches/core_stab.sp (e5df25fb1c79...), with spice/wg_bias.spice |
| Tools | Netgen 1.5.321, KLayout 0.30.8, ngspice-45 on one thread, kit models through signoff |
| Run time | about 1 s for the script, 20 s for the whole sign-off |

#### Results

The sign-off of signoff/wg_core.toml passes: zero errors in the kit's KLayout deck and in Magic's full rules, the circuits match, and the planted fault (the n side's trim segments on outp) is refused by LVS.

| Figure | Value |
|---|---|
| wg_core.area_um2 | 44651 (218 x 214 um drawn, 48965 with the former array) |
| wg_core.wiring_fF | 1569 (1726 with the former array) |

| Figure, extracted core (stab, code 16) | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| pm_local (deg), limit at least 45 | 87.1 | 90.8 | 93.5 | 84.1 |
| Local loop crossover (MHz) | 214 | 193 | 289 | 262 |
| Local loop gain at 1 kHz (dB) | 47.9 | 45.5 | 45.9 | 49.2 |
| pm_cm (deg) | 105.0 | 93.8 | 78.5 | 127.2 |

#### Capacitance on the array's nodes

From build/extracted/wg_core.spice, written by `signoff extract signoff/wg_core.toml wg_core`, before and after the array was redrawn. The internal nodes are named by walking the resistor chain from outp, since Magic names them by position. Values are in fF. A coupling between two internal nodes appears on both.

| Node | Before, to vdd and vss | Before, coupling | Before, largest coupling | After, to vdd and vss | After, coupling | After, largest coupling |
|---|---|---|---|---|---|---|
| rf1p | 2.57 | 5.42 | rf1n 1.20 | 1.55 | 0.74 | rf1n 0.30 |
| rf2p | 2.77 | 6.55 | rf2n 1.41 | 1.67 | 0.85 | outp 0.35 |
| rf3p | 3.14 | 7.57 | rf4p 1.50 | 1.49 | 0.74 | rd3p 0.30 |
| rf4p | 2.72 | 8.32 | rf5p 1.89 | 2.64 | 2.50 | rd4p 1.37 |
| rf5p | 3.42 | 12.84 | rf4n 3.70 | 1.66 | 0.68 | rd5p 0.30 |
| rf6p | 3.32 | 8.05 | rd4n 2.22 | 1.51 | 0.68 | rf4p 0.31 |
| rf7p | 3.13 | 5.94 | rf7n 1.44 | 1.65 | 0.69 | sp 0.33 |
| rf8p | 2.25 | 5.01 | rf8n 1.39 | 1.87 | 0.57 | rf6p 0.30 |
| rd1p | 3.14 | 6.40 | sp 2.18 | 1.81 | 0.38 | rd3p 0.30 |
| rd2p | 2.92 | 6.75 | rf2n 1.53 | 1.66 | 0.75 | rd4p 0.35 |
| rd3p | 3.58 | 8.54 | rf3n 2.13 | 1.49 | 0.68 | rf3p 0.30 |
| rd4p | 5.18 | 9.69 | rf4n 3.78 | 2.78 | 3.93 | sp 1.44 |
| rd5p | 2.52 | 6.18 | rf5n 1.61 | 1.67 | 0.76 | rf5p 0.30 |
| rd6p | 3.53 | 7.19 | rd5p 1.33 | 1.57 | 0.79 | rd4p 0.37 |
| rdx | 2.49 | 2.33 | rd6n 1.14 | 1.83 | 0.67 | rd5n 0.30 |
| rf1n | 2.57 | 6.16 | outn 1.69 | 1.71 | 0.70 | rf3n 0.30 |
| rf2n | 3.68 | 6.87 | rd2p 1.53 | 1.73 | 0.84 | rf4n 0.35 |
| rf3n | 4.16 | 9.27 | rd3p 2.13 | 1.49 | 0.77 | rd3n 0.30 |
| rf4n | 3.52 | 12.53 | rd4p 3.78 | 2.63 | 2.68 | rd4n 1.43 |
| rf5n | 2.53 | 6.50 | rd5p 1.61 | 1.65 | 0.69 | rf7n 0.30 |
| rf6n | 3.18 | 6.69 | rf5n 1.41 | 1.51 | 0.74 | rf4n 0.37 |
| rf7n | 2.53 | 5.70 | rf7p 1.44 | 1.65 | 0.68 | sn 0.32 |
| rf8n | 2.32 | 4.47 | rf8p 1.39 | 1.81 | 0.54 | rf6n 0.30 |
| rd1n | 3.05 | 8.25 | sn 3.05 | 1.82 | 0.37 | rd3n 0.30 |
| rd2n | 2.84 | 7.19 | rd3n 1.84 | 1.66 | 0.75 | sn 0.38 |
| rd3n | 5.31 | 9.64 | rf5p 3.70 | 1.49 | 0.68 | rd1n 0.30 |
| rd4n | 3.35 | 8.04 | rf6p 2.22 | 2.73 | 2.86 | rf4n 1.43 |
| rd5n | 2.55 | 6.26 | rf7p 1.44 | 1.73 | 0.76 | rf5n 0.30 |
| rd6n | 3.54 | 5.40 | rdx 1.14 | 1.73 | 0.70 | rd4n 0.31 |

| Net | Before (fF) | After (fF) |
|---|---|---|
| sp | 136.2 | 116.5 |
| sn | 131.3 | 109.2 |
| outp | 111.2 | 105.2 |
| outn | 117.9 | 106.7 |
| dp | 22.4 | 22.3 |
| dn | 22.5 | 22.4 |
| ainp | 3.7 | 3.9 |
| ainn | 3.7 | 3.9 |

Counting each capacitor once, the 29 internal nodes carry 70.3 fF against 209.0 fF before: 52.2 fF to vdd and vss (91.8 before), 11.0 fF between internal nodes (92.6 before) and 7.1 fF to other nets (24.6 before). Most internal nodes now see 2.2 to 2.6 fF. A head couples about 0.3 fF to the next head along its row, which belongs to its own chain two nodes on, except where RF meets RD or the p side meets the n side. The jump nodes see about 5 to 7 fF, most of it where the two jumps and the sp track meet in the channel. The totals on sp and sn fall by about 20 fF, mostly from the shorter channel.

#### Settling

core_step on the extracted core with Cc at 9 x 9 um, at code 16 in the bench as it stands and at code 31 through a copy of the deck with every code input on the high tie cell (build/h_layout/core_step31.sp, de907fc42198...) named by a copy of signoff/wendel_gain.toml (build/h_layout/wg31.toml). The 1 V step is the -250 mV level after +250 mV (phase ending at 509.5 ns), whose output is positive. The peak is the largest vod in that phase, and the slope is taken over its last nanosecond.

| Code, netlist | Corner | step_drift_mv | 1 V step: ae (mV) | Peak (mV) | Slope at the end (mV/ns) |
|---|---|---|---|---|---|
| 16, extracted | tt | 1.54 | 496.3 | 498.0 | -1.2 |
| 16, extracted | ss | 11.6 | 483.2 | 481.3 at the phase end | +9.4 |
| 16, extracted | ss_cold | 7.62 | 479.9 | 478.6 at the phase end | +6.2 |
| 31, extracted | tt | 9.79 | 470.3 | 507.1 | -8.1 |
| 31, extracted | ss | 7.20 | 475.9 | 484.2 | -5.2 |
| 31, extracted | ss_cold | 3.41 | 462.2 | 467.5 | -2.5 |
| 31, extracted, array's internal-node capacitance removed | tt | 8.47 | 470.5 | 500.7 | -7.0 |
| 31, schematic | tt | 2.38 | 470.9 | 476.4 | -2.0 |

Commands: `signoff sim signoff/wendel_gain.toml core_step --corner CORNER --out build/h_layout/cs_CORNER` and `signoff sim build/h_layout/wg31.toml core_step --corner CORNER --out build/h_layout/cs31_CORNER`. The schematic row adds `--schematic`. The row without the array's capacitance uses build/h_layout/noarr.spice, a copy of the extracted netlist without the 70.3 fF on the internal nodes, named with `extracted` in build/h_layout/wg31_noarr.toml. The other blocks are schematic. These runs used the GDS of an earlier state of the script (146863f0cc57...), whose extracted netlist is identical to that of the present one.

Against the former array, the code-31 overshoot at ss fell from 19.2 to 7.20 mV (peak 517.2 to 484.2 mV), and at code 16 the drawn core now settles more like its schematic: the step still rises at the end of the phase at ss and ss_cold (11.6 and 7.62 mV, against 2.35 and 1.16 mV with the former array and 16.1 mV for the schematic at ss). Cc at 9 x 9 um was sized against the former array's coupling, which sped the step, so the drawn core is now slow at the slow corners and Cc must be sized again on the redrawn core.

At code 31 at tt the drawn core still overshoots by about 8% (peak 507.1 mV, ending at 470.3 mV), where its schematic does not. Removing the capacitance left on the array's internal nodes changes that little (8.47 against 9.79 mV), so what remains is no longer the array's. The earlier study by net (below) points at outp, outn, dp, dn, sp and sn. The step_drift_mv limit of well under 1 mV is met at no corner and no code.

#### Extracted device models

Magic extracts the resistors as the kit's width-specific models, sky130_fd_pr__res_high_po_2p85 and sky130_fd_pr__res_high_po_0p35, with l only, and netgen matches them with the schematic's generic sky130_fd_pr__res_high_po of the same width. The two models do not give the same resistance. An operating point at tt, 27 C, gave:

| Resistor | Generic model (ohm) | Width-specific model (ohm) |
|---|---|---|
| 2 x 4.2 um (the former unit) | 865.7 | |
| 2.85 x 6.48 um | 863.5 | 868.0 |
| 0.35 x 48.8 um (bit 4) | 48.37 k | 54.53 k |
| 0.35 x 795 um (bit 0) | 773.4 k | 879.2 k |

The trim segments are therefore about 13% higher in the extracted core than in the schematic, which, from the resistances above, moves the gain at code 16 up by about 0.9% and shrinks the trim range by about 12%. A schematic that names sky130_fd_pr__res_high_po_0p35, with each length cut to about 0.88 of its present value and the snakes redrawn to match, would simulate alike drawn and undrawn. Netgen matches that name too.

The p-well of Min over its deep n-well is extracted as a capacitance from S to vdd (Magic's overlap rule of 0.12 fF/um2 of p-well), not as a diode. With the wiring near vdd, sp and sn see 14.2 and 16.3 fF to vdd.

### Interleaved array

The attempts below were made on the former array, whose units were interleaved across both halves and whose internal nodes each went out on a stub to a track in the channel between the rows.

#### Miller capacitor sized against the former array

With Cc at 8 x 8 um the drawn core overshot in core_step at ss (peak 544.7 mV for about 504.5 mV settled, step_drift_mv 20.9) where the schematic read 0.29. The cause was found by taking capacitors out of the extracted netlist by net. Each variant is a copy of build/extracted/wg_core.spice under build/layout2/, simulated through a copy of signoff/wendel_gain.toml whose wg_core cell names it with `extracted`, so that the match with the schematic is still checked (`signoff sim build/layout2/wg_VARIANT.toml core_step --corner ss --out build/layout2_VARIANT`).

| Capacitors removed (ss, Cc 8 x 8) | step_drift_mv | Peak, mV |
|---|---|---|
| All but vdd to vss (raised to 1 pF to keep half of Magic's total) | 0.64 | 502.4 |
| tp, tn and iref | 19.9 | 540.9 |
| sp and sn | 10.1 | 520.1 |
| outp, outn, dp, dn, gp and gn | 25.1 | 567.8 |
| CMFB nets (vctl, vcm, vbcm, phases, CF2 plates) | 20.3 | 544.0 |
| Bias nets (vbn, vbp, vbpc, dcp, dcn, tp, tn, iref, cmg) | 18.3 | 537.0 |
| Trim segment nodes and code lines | 16.9 | 537.9 |
| The 28 internal nodes of the RF and RD array | 3.41 | 500.2 |
| The array's internal nodes, couplings to signal nets only | 7.25 | 506.9 |
| The array's internal nodes, capacitance to vdd and vss only | 15.7 | 530.0 |

The internal nodes of RF and RD carry about 300 fF, about 10 fF a node, of which about two thirds couples one node to its neighbours in the array (units of RF and RD and of p and n sit side by side). The largest single couplings, 3.7 to 3.9 fF, are between the contact heads of adjacent units in the upper row. The S nodes come next. The tail nodes, the bias lines and the CMFB have little effect.

Two routing changes were drawn in a copy of the script and extracted, but not simulated to the end. A 1.6 um track pitch in the array's channel raised the coupling on the internal nodes from 210 to 246 fF, because the met3 stubs, which run side by side at 0.8 um across the channel, got longer. Ordering that channel's tracks by row (nets of the lower row at the bottom) cut it only to 199 fF, and sp from 136 to 128 fF. Neither was kept.

Cc was then varied in the same extracted netlist (with a schematic copy of the same Cc):

| Cc (um) | step_drift_mv at ss | Peak, mV |
|---|---|---|
| 8 x 8 | 20.9 | 544.7 |
| 8.5 x 8.5 | 9.71 | 516.1 |
| 9 x 9 | 1.52 | 500.1 |
| 9.5 x 9.5 | 12.1 | 496.3, still rising at the end |

Cc is now 9 x 9 um (about 165 fF) in both the schematic and the layout table. `make layout` and `signoff run signoff/wg_core.toml --only drc,lvs` pass (zero DRC errors, LVS match, 48965 um2).

| Figure, extracted core | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| step_drift_mv (core_step), Cc 8 x 8 as drawn before | 12.4 | 20.9 | 7.59 | 10.6 |
| Peak vod, mV (core_step), Cc 8 x 8 | 581.6 | 544.7 | 525.9 | 618.3 |
| step_drift_mv (core_step), Cc 9 x 9 | 8.69 | 2.35 | 1.16 | 1.02 |
| Peak vod, mV (core_step), Cc 9 x 9 | 519.7 | 499.7 | 492.5 | 546.2 |
| Worst level at Cc 9 x 9, vod 1 ns before the end and at the early fall, mV | -507.9, -499.2 (+250 after -250) | -494.0, -496.4 (+250 after -250) | 485.1, 486.2 (-250 after +250) | -500.6, -501.6 (+250 after zero) |
| pm_local at Cc 9 x 9, deg (stab, at least 45) | 88.2 | 92.2 | 95.9 | 85.0 |
| Local loop crossover at Cc 9 x 9, MHz (stab) | 198 | 179 | 273 | 240 |
| pm_cm at Cc 9 x 9, deg (stab) | 104.3 | 93.1 | 77.7 | 126.7 |

Commands for Cc 9 x 9: `signoff sim signoff/wendel_gain.toml core_step --corner CORNER --out build/layout2_ext_CORNER` and `signoff sim signoff/wg_core.toml stab --corner CORNER --out build/layout2_stab_CORNER`, ngspice-45 on one thread, layout/wg_core.tcl 90498f0e3c43..., spice/wg_core.spice b07414aab6a3..., benches/blocks/core_step.sp 452867e54ace.... The other blocks are schematic, as they stood at 05:20 UTC. The Cc 8 x 8 figures at tt, ss_cold and ff come from the extracted netlist of the former drawing (build/extracted/wg_core.spice, written at 04:42 UTC) with a schematic copy at Cc 8 x 8, through build/layout2/wg_cc8.toml. The one at ss is from the earlier run of the same drawing and was not repeated.

At ss the larger Cc removes the overshoot, but the 1 V output step after a sample of the other sign is still rising by 2.3 mV in the last nanosecond (slewing through the larger Cc). At tt the output still overshoots by 4% and falls by about 8 mV/ns at the end, which stab does not show (88 deg). The schematic alone, at Cc 9 x 9, now settles more slowly than the drawn core: step_drift_mv 16.1 at ss (peak 497.9 mV, still rising at the end) and 1.82 at tt (`signoff sim signoff/wendel_gain.toml core_step --schematic --corner CORNER --out build/layout2_sch_CORNER`). The array's coupling speeds the drawn core's step, so Cc 9 x 9 is sized for the drawn core, and a schematic-only run no longer stands for it.

The step_drift_mv of well under 1 mV is not met at any corner, and the fix that remains is in the array itself: fewer and shorter couplings between the internal nodes of RF and RD.

#### Settling against code, former array

In the whole circuit the calibrated code at ss moved from 31 to 19 once the comparator decided right (runs/comparator_cmp.md), and the settling error at ss fell from 30.6 to 16.9 mV, but the step still ends about 4% high and relaxes over several ns (settle bench at ss, extracted core, commit 57ecfb9: the 1 V step ends at -502.3 mV, falling by about 4 mV/ns, against -485.3 mV at the end of the same phase held). core_step was run on the extracted core at ss with the code tied to other values in copies of the deck under build/ (`signoff sim CONFIG core_step --corner ss`, the configuration a copy of signoff/wendel_gain.toml that names the copy of the deck):

| Code | Netlist | ae (+250 mV, 1 V step), V | step_drift_mv | Peak, mV |
|---|---|---|---|---|
| 16 | extracted | 0.4995 | 2.35 | 499.7 |
| 15 | extracted | 0.5101 | 4.08 | 513.7 |
| 31 | extracted | 0.4877 | 19.2 | 517.2 |
| 31 | extracted, each trim segment drawn as 2 to 8 separate devices in the netlist | 0.4951 | 18.4 | 520.8 |
| 16 | schematic | 0.4945 | 16.1 | 497.9 |
| 31 | schematic | 0.4707 | 3.56 | 472.0 |

At code 31 the extracted core rises faster than at code 16 (489 mV 6 ns into the phase against 424 mV) and overshoots, while the schematic at code 31 does not. The kit's res_high_po_0p35 model puts half of a segment's capacitance at each end, so a 795 um segment loads S with about 46 fF when its gate is closed. Splitting each long segment into shorter devices in copies of both netlists spreads that capacitance along the segment and barely changed the step, so the segments' own capacitance is not the cause. The local loop at code 31 keeps 92.1 deg at ss and 87.5 deg at tt on the extracted core (stab of signoff/wg_core.toml with all code inputs high, in a copy of the deck), against 88.8 and 85.1 deg on the schematic, so the overshoot is not a small-signal margin either. The array's parasitics were then taken out of copies of build/extracted/wg_core.spice (written from the present layout), at code 31 at ss, in the same way as for the Miller capacitor study above (copies under build/arr, each named as wg_core's extracted netlist in a copy of the configuration with the code-31 deck). The 29 internal nodes of the RF and RD array are the nets that touch only res_high_po_2p85 units.

| Capacitors removed (code 31, ss) | Removed, fF | step_drift_mv | Peak, mV |
|---|---|---|---|
| None (as drawn) | 0 | 19.2 | 517.2 |
| Every capacitor on the array's internal nodes | 209.0 | 3.68 | 475.9 |
| Their couplings to nets other than vdd and vss | 117.2 | 7.21 | 484.2 |
| Their capacitance to vdd and vss only | 91.8 | 14.9 | 504.7 |

Without the array's internal-node capacitance the drawn core at code 31 settles like its schematic (3.56 mV, no overshoot), so the code-dependent overshoot is the array's. At a high code about a fifth of the feedback current bypasses the RF chain, whose internal nodes carry that capacitance, so the chain's delay no longer balances the Miller capacitors that were sized at code 16. An array with fewer couplings between chains and less capacitance on its internal nodes (units of one chain joined by short straps instead of channel tracks) was drawn next, and is the present one.
