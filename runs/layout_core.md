# Drawn core

wg_core is drawn by layout/wg_core.tcl, a Magic script that generates every device with the kit's generators, places the devices in rows and wires them with straight metal. Each row has its stubs (met3) going up or down to a channel of met2 tracks that it shares with the next row. The p half of each row is placed left of the centre and the n half, mirrored, right of it, so the two halves are wired alike. A p-side net and its n-side twin share one track where each stays in its own half. Nets with tracks in more than one channel join on met4 columns near the centre, a twin pair on columns mirrored about it. vdd and vss tracks and columns are 1.2 um wide.

| Rows from the bottom | Devices |
|---|---|
| Trim segments | Ten snakes of res_high_po_0p35, 2 to 32 legs of about 25 um, bit 4 nearest the centre |
| Trim gates | The transmission gates (the bit-4 NMOS as two 4 um halves) and the five code inverters |
| RD and RF | Two rows of 16 res_high_po_2p85 units, 2.85 x 6.48 um, and a dummy at both ends of each row with both ends on vss. The upper row is the lower row turned through 180 degrees with p and n exchanged. The centroids of RD and RF of one side lie within 0.02 unit pitch of each other and 0.07 of the array's centre |
| Tails | I2 (four 40/2 halves) and its cascode (four 50/2 halves), both ABBA about the centre, with the second-stage sinks, the I2 reference diode, Mcm and its 5 x 5 um capacitor |
| Followers | Min in its own p-well over deep n-well (n-well ring to vdd, p-well tap to S), the Miller capacitors beside them |
| I1 | I1 (four 20/2 halves, ABBA), the cascodes and the second stages |
| CMFB | The sense and refresh gates and the phase inverters |
| CMFB capacitors | The CF2 capacitors with their control-side switches, CF1, Ch and Chd |

The schematic has its RD and RF units at w = 2.85, l = 6.48, a width the kit draws (868 ohm at tt in the res_high_po_2p85 model, against 866 ohm for the former 2 x 4.2 um unit in the generic model). It has no estimated wire loads, which the extracted netlist replaces. The dummy resistors are shorted, so LVS drops them.

## Run

```
make layout
signoff run signoff/wg_core.toml
```

| Item | Value |
|---|---|
| Layout script | layout/wg_core.tcl (sha256 f146a81ad66d...), Magic 8.3.629, build/layout/wg_core.gds |
| Schematic | spice/wg_core.spice (b489d5ea99a6...) |
| Bench | benches/core_stab.sp (e5df25fb1c79...), with spice/wg_bias.spice (f0823bc73232...) |
| Tools | Netgen 1.5.321, KLayout 0.30.8, ngspice-45 on one thread, kit models through signoff |
| Run time | about 1 s for the script, 8 s for the whole sign-off |

## Results

The sign-off of signoff/wg_core.toml passes: zero errors in the kit's KLayout deck and in Magic's full rules, and the circuits match uniquely (123 devices after merging).

| Figure | Value |
|---|---|
| wg_core.area_um2 | 48965 (218 x 234 um drawn) |
| wg_core.wiring_fF | 1760 |
| Wiring capacitance on ainp / ainn (fF) | 3.7 / 3.7 |
| on dp / dn, gp / gn (fF) | 19.3 / 19.4, 8.1 / 8.2 |
| on sp / sn (fF) | 145 / 139 |
| on outp / outn (fF) | 109 / 116 |
| on vctl, iref (fF) | 87, 87 |

The stability bench at code 16, on the extracted core and on the schematic alone (the same schematic, run with an empty layout key in a copy of the configuration under build/):

| Figure | Netlist | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| pm_local (deg), limit at least 45 | extracted | 68.5 | 75.3 | 82.7 | 63.2 |
| | schematic | 71.9 | 77.5 | 82.2 | 67.3 |
| Local loop crossover (MHz) | extracted | 155 | 137 | 196 | 190 |
| | schematic | 200 | 177 | 259 | 247 |
| Local loop gain at 1 kHz (dB) | extracted | 47.9 | 45.5 | 45.9 | 49.2 |
| | schematic | 48.7 | 46.2 | 46.5 | 50.0 |
| pm_cm (deg) | extracted | 104.0 | 93.0 | 90.0 | 123.7 |
| | schematic | 102.7 | 92.2 | 85.6 | 120.7 |

The wiring on dp, sp and the outputs lowers the local crossover by about a quarter and the phase margin by up to 4 degrees.

## Extracted device models

Magic extracts the resistors as the kit's width-specific models, sky130_fd_pr__res_high_po_2p85 and sky130_fd_pr__res_high_po_0p35, with l only, and netgen matches them with the schematic's generic sky130_fd_pr__res_high_po of the same width. The two models do not give the same resistance. An operating point at tt, 27 C, gave:

| Resistor | Generic model (ohm) | Width-specific model (ohm) |
|---|---|---|
| 2 x 4.2 um (the former unit) | 865.7 | |
| 2.85 x 6.48 um | 863.5 | 868.0 |
| 0.35 x 48.8 um (bit 4) | 48.37 k | 54.53 k |
| 0.35 x 795 um (bit 0) | 773.4 k | 879.2 k |

The trim segments are therefore about 13% higher in the extracted core than in the schematic, which, from the resistances above, moves the gain at code 16 up by about 0.9% and shrinks the trim range by about 12%. A schematic that names sky130_fd_pr__res_high_po_0p35, with each length cut to about 0.88 of its present value and the snakes redrawn to match, would simulate alike drawn and undrawn. Netgen matches that name too.

The p-well of Min over its deep n-well is extracted as a capacitance from S to vdd (Magic's overlap rule of 0.12 fF/um2 of p-well), not as a diode. With the wiring near vdd, sp and sn see 14.2 and 16.3 fF to vdd.

## Settling of the drawn core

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

## Settling against code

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

Without the array's internal-node capacitance the drawn core at code 31 settles like its schematic (3.56 mV, no overshoot), so the code-dependent overshoot is the array's. At a high code about a fifth of the feedback current bypasses the RF chain, whose internal nodes carry that capacitance, so the chain's delay no longer balances the Miller capacitors that were sized at code 16. An array with fewer couplings between chains and less capacitance on its internal nodes (units of one chain joined by short straps instead of channel tracks) is not drawn yet.
