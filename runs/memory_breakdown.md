# One-sample memory by element

The shared amplifier input (ainp, ainn) keeps part of the previous sample's charge when the next channel's amplify switch closes. With Ctot = Cs/cal_atten on the node during amplification, the memory is k = Cp_eff/Ctot, where Cp_eff is the charge per volt of the previous level that stays on ainp when the previous channel opens. Cs is 1.203 pF at the kit's typical MIM values (four 12.1 um units, 2 fF/um2 and 0.19 fF/um), and Ctot is 1.246 pF at tt, so 1 fF of Cp_eff on each side gives 0.80 mV of memory for a 1 V step. The row allows 10 mV, which is a Cp_eff of 12.5 fF.

No circuit was changed. Every run used the design of the working tree (wg_core drawn and extracted from build/layout/wg_core.gds, everything else schematic) or a copy of one file under build/h_memory, with ngspice on one thread.

## Runs

| Run | Command | What it reads |
|---|---|---|
| ch_tt_ext | `signoff sim signoff/wendel_gain.toml sampler_channel --corner tt --out build/h_memory/ch_tt_ext` | ac capacitance and memory, extracted core |
| ch_tt_sch | the same with `--schematic`, `--out build/h_memory/ch_tt_sch` | the same, schematic core |
| ch_sscold_ext | the first command at `--corner ss_cold`, `--out build/h_memory/ch_sscold_ext` | the same at ss_cold |
| ch_tt_ext_l07, ch_sscold_ext_l07 | `signoff sim build/h_memory/l07.toml sampler_channel --corner C --out build/h_memory/RUN` | both amplify switches at L = 0.7 um instead of 0.35 um, width and junctions unchanged |
| ch_tt_ext_l105 | `signoff sim build/h_memory/l105.toml sampler_channel --corner tt --out build/h_memory/ch_tt_ext_l105` | amplify switches at L = 1.05 um |
| ch_tt_ext_slowoff | `signoff sim build/h_memory/slowoff.toml sampler_channel --corner tt --out build/h_memory/ch_tt_ext_slowoff` | slower opening edge of the amplify switches |
| probe2_tt_sch, probe2b_sscold_sch | `signoff sim build/h_memory/probe2.toml memprobe --schematic --corner C --out build/h_memory/RUN` | device capacitances at the operating point and node gains under the ac probe |
| probe2_sscold_ext | `signoff sim build/h_memory/probe2.toml memprobe --corner ss_cold --out build/h_memory/probe2_sscold_ext` | ac capacitance at ss_cold, extracted core |

l07.toml and l105.toml are copies of signoff/wendel_gain.toml that name a copy of spice/wg_sampler.spice with xapp and xapn lengthened, and slowoff.toml names one with the narrower pull-up in xampoff. probe2.sp is a copy of the sampler_channel deck whose control block runs 330 ns of the transient, sets the vctl fixture to the mean vctl of its last 80 ns, and then takes the operating point (every channel switch off) and the 10 MHz ac probe of the original deck. It prints @m[cgg], [cgs], [cgd], [cgb] of xminp, [capbd] of both channels' xapp, and the ratios of v(xcore.sp), v(dp) and v(outp) to v(ainp) under the probe. A first version (probe.sp, runs probe_tt_sch2 and probe_sscold_sch) kept the deck's fixed 0.64 V on vctl. Two runs failed and were repeated: probe_tt_sch named dp as an internal node of the core, and probe2_sscold_sch lost its ac vectors to the transient's save list (repeated as probe2b_sscold_sch).

The memory below is the sampler_channel figure (memory_ch1_pct, channel 2 agrees within 0.004 points), read at the end of normal amplify phases with +-200 mV samples. The settle bench reads 14.5 mV at tt and 14.4 mV at ss_cold on the same design, so the two benches agree within 0.8 mV.

## Results

| Figure | tt, schematic | tt, extracted | ss_cold, extracted |
|---|---|---|---|
| cal_atten | 0.9676 | 0.9657 | 0.9642 |
| Memory (%, and mV for a 1 V step) | 1.241 | 1.451 | 1.366 |
| Cp_eff = k Ctot (fF) | 15.43 | 18.08 | 17.04 |
| ac capacitance on ainp (fF) | 12.40 | 14.24 | 15.86 (vctl at its running level) |
| Cp_eff less the ac capacitance (fF) | 3.03 | 3.84 | 1.18 |

The breakdown of the ac capacitance on one side follows. Min's terms are each capacitance times one minus the gain of its far node under the probe: S follows ainp by 0.982 at tt and 0.975 at ss_cold, and D (dp) moves by -0.25 and -0.23. The intrinsic values come from the model at the operating point. The overlap values come from the kit's cgdo and cf (nfet_01v8_lvt 0.239 fF/um at tt and 0.249 fF/um at ss, plus 0.01 fF/um of fringe; pfet_01v8_lvt 0.02 and 0.01 fF/um), since @m[cgd] of a saturated 12 um Min reads 0.05 fF, which shows that ngspice's BSIM4 figures leave the overlaps out.

| Element on ainp | tt (fF) | ss_cold (fF) | Method and run |
|---|---|---|---|
| Min, gate-drain overlap and fringe (12 um) to D | 3.74 | 3.84 | kit cgdo and cf, times 1 - v(dp)/v(ainp) from probe2 |
| Min, intrinsic Cgs and Cgb (bulk on S), bootstrapped | 1.12 | 1.61 | @m[cgs], @m[cgb] at the operating point (58.7 + 4.2 fF at tt, 60.4 + 4.1 fF at ss_cold), times 1 - v(sp)/v(ainp) |
| Min, intrinsic Cgd | 0.06 | 1.03 | @m[cgd] (0.05 fF at tt, 0.83 fF at ss_cold, where Min's Vds is 0.32 V at the operating point), times 1 - v(dp)/v(ainp) |
| Min, gate-source overlap | 0.05 | 0.08 | kit cgso and cf, times 1 - v(sp)/v(ainp) |
| Amplify switch drain junctions, two channels | 2.22 | 2.47 | @m[capbd] of xs1.xapp and xs2.xapp (1.11 and 1.24 fF each) |
| Amplify switch gate overlaps, two channels | 0.10 | 0.05 | kit cgdo, gate on amp_off at vdd |
| Estimated wires in the sampler (1 fF a channel) and top (3 fF) | 5.00 | 5.00 | cw3 in wg_sampler and cw_ap in the top |
| Sum, schematic | 12.30 | 14.07 | against 12.41 (probe2_tt_sch) and 14.00 (probe2b_sscold_sch) by ac |
| Extracted core wiring | 1.89 | 1.89 | extracted wg_core: 0.66 fF to vss, 0.25 fF to vdd, 0.75 fF to dp times 1.25, 2.07 fF to sp times 0.02 |
| Sum, extracted | 14.19 | 15.96 | against 14.24 (ch_tt_ext) and 15.86 (probe2_sscold_ext) by ac |
| Channel charge released onto ainp as the amplify switch opens | 3.8 (up to 4.7) | 1.2 | Cp_eff less the ac capacitance; the L steps below |
| Total, Cp_eff | 18.08 | 17.04 | memory of ch_tt_ext and ch_sscold_ext times Ctot |

The ac capacitance is accounted for within 0.12 fF at both corners. Min is 5.0 fF at tt and 6.6 fF at ss_cold, of which the gate-drain overlap to D is the largest single term. The extracted core adds 1.9 fF, of which the 0.75 fF to dp counts 1.25 times.

## Channel charge of the amplify switch

The memory has a term that the ac probe cannot see. When a channel's amplify switch opens, part of its channel charge goes onto ainp, and that charge grows with the level on ainp, so it adds to Cp_eff like a capacitance. The residual Cp_eff less the ac capacitance is 3.8 fF at tt and 1.2 fF at ss_cold in the extracted design, and 3.0 fF at tt in the schematic one.

Lengthening both amplify switches changes only this term, the switch's on resistance and its on-state channel in Ctot (which cal_atten carries), since the width, the junctions and the overlaps stay the same (the ac capacitance read 14.24 fF at every length at tt and 24.22 fF at both lengths at ss_cold with the deck's own fixture).

| Switch L (um) | tt memory (%) | tt Cp_eff (fF) | ss_cold memory (%) | ss_cold Cp_eff (fF) | tt ain_creep_mv |
|---|---|---|---|---|---|
| 0.35 (the design) | 1.451 | 18.08 | 1.366 | 17.04 | -0.003 |
| 0.7 | 1.986 | 24.96 | 1.720 | 21.59 | -0.055 |
| 1.05 | 2.679 | 34.06 | not run | | 0.259 |

A copy with a slower opening edge (the pull-up of xampoff at wp = 4 um instead of 16 um, run ch_tt_ext_slowoff) read 1.542 and 1.534% at tt, so the memory rose by 0.09 points instead of falling. Why it rose was not looked into. The switch then stays on further into the non-overlap gap, which is one candidate.

Each step of 0.35 um adds 6.9 fF and then 9.1 fF at tt, so the share of the channel charge that reaches ainp grows with L, and the step from the design is not a measure of the term in the design. A quadratic through the three tt points gives 4.7 fF for the term at 0.35 um, and its value at zero length (13.4 fF) lies 0.8 fF below the ac capacitance. At 1.05 um ainp still moves 0.26 mV in the last 0.6 ns of the phase, which adds to that point. The term in the design is therefore 3.8 to 4.7 fF at tt (3.1 to 3.8 mV) and about 1.2 fF at ss_cold, where the lvt PMOS has less overdrive. The on switch's gate capacitance is 6.5 fF at tt and 5.3 fF at ss_cold (@m[cgg] of a stand-alone copy with its gate at 0 V and both ends at 0.9 V, in probe2).

## Cuts

| Term | tt (mV) | What would cut it |
|---|---|---|
| Estimated wires, sampler and top | 4.0 | Place the amplify switches at the core's inputs when the sampler is drawn, as the estimates assume 5 fF. Extract them instead of estimating once drawn |
| Min to D, overlap and fringe | 3.0 | A narrower Min, which costs THD (the follower record shows 14 dB at 6/1 um). D is already nearly still (1 - Ad is 1.25), so holding it harder gains little |
| Channel charge of the opening switch | 3.1 to 3.8 | A smaller switch, since the term goes with W L. A slower opening edge made it worse, and a complementary switch does not help because an NMOS barely conducts at vcmi |
| Amplify switch junctions | 1.8 | The smaller switch that settling allows; the junction stays on ainp from both channels |
| Extracted core wiring | 1.5 | Shorter gate strap, and no ainp wire along dp |
| Min, intrinsic gate | 1.0 at tt, 2.1 at ss_cold | Keep Min in saturation at ss_cold (see below); the bootstrap by S does the rest |

The row needs 4.5 mV off at tt (5.6 fF). No single term is that large. The switch's channel charge and the wire estimate together are 7.1 mV, so the first pair to cut is those two, with the junctions and the core's gate strap next.

## Faults found on the way

The sampler_channel deck holds vctl at 0.64 V through 1 GOhm for its operating point and ac probe. The running level at ss_cold is 0.697 V (probe2b_sscold_sch), and with 0.64 V the output common mode sits at 1.42 V, Min's D falls to 0.745 V, and the probe reads 24.9 fF (schematic) and 24.2 fF (extracted) where the running operating point gives 14.0 and 15.9 fF. The deck's cp_ainp_ff at ss_cold is therefore not the capacitance that the memory sees. At tt the running level (0.638 V) is close to the fixture, and the figure holds.

At ss_cold, at the end of a +200 mV calibration sample, Min's drain is 0.82 V and its source 0.62 V, so Vds is 0.20 V with Vgs at 0.69 V (probe2b_sscold_sch), which puts Min at the edge of saturation. Its intrinsic Cgd then shows (0.83 fF at the operating point against 0.05 fF at tt).

## Not run

- ss and ff were not run, and the settle bench was not rerun. Its figures are those of the working tree's sign-off table.
- No copy with Min's drain held was run. The Min to D term rests on the kit's overlap parameters and the measured gain of dp, not on a transient.
- The channel-charge term is the residual of the memory over the ac probe, checked against the L steps (0.7 um at tt and ss_cold, 1.05 um at tt only).
- No dummy switch was run. By charge count, a half-size dummy on ainp does not cancel the term, because ainp is shared. Each channel's dummy takes its charge from ainp as its own switch opens and gives it back when that channel next amplifies, so the term moves to the sample two back instead of going away.
- Cs was taken from the kit's typical MIM values at every corner. The mismatch of Cs and of the junctions was not drawn.
