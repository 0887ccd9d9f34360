# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix that is now in the sources. Every figure here is from a schematic simulation in ngspice: the scratch core decks and `signoff sim` runs at the corner named, or the whole CI run where it says so.

## Core gain of 2.54 at code 16
The first core transient (tt) gave a differential gain of 2.54 where 1 + RF/RD is about 2.0. The tail devices I2 (26/1) sat at a Vds of 0.25 V, close to triode, and their output conductance (60 uS) added to 1/RD (160 uS) at node S. Any conductance from S to ground lowers the effective RD and raises the gain. The fix was a longer tail device (40/2) and a higher amplifier input common mode (vcmi about 1.14 V, so S sits near 0.48 V). Its gds is now about 8 uS, which the trim absorbs.

## Follower source stuck near 0.25 V
With the input common mode at vcm (0.9 V), the nfet_01v8_lvt follower needs about 0.65 V of Vgs at 50 uA with its bulk on its source, so S sat at 0.25 V and left I2 no headroom. vcmi is now generated in wg_bias as the Vgs of a Min replica at the same current density on top of a res_high_po drop of about 0.45 V, so S tracks the device over corners.

## Output stage unbiased
The bias input diode was drawn on an internal node instead of the ibias pin, and the core's tail reference node was not tied to its iref port. Both mirrors carried no current and the outputs sat at ground. The input diode now sits on the pin, the output-stage bias has its own diode fed by a PMOS mirror, and iref is the tail mirror's diode node.

## Kit p-well diode stops the operating point
The deep n-well junction under Min was first modelled with the kit's sky130_fd_pr__model__parasitic__diode_pw2dn. ngspice 45 stops at the initial operating point on that instance ("timestep too small, trouble with diodeint"), with or without the supply ramp. The junction is now an estimated 8 fF from each S node to vdd, named as a wire load in the schematic.

## pfet_01v8_lvt below its minimum length
A trim transmission gate used a pfet_01v8_lvt of L = 0.15 um, which has no model bin ("could not find a valid modelname"). Its minimum length is 0.35 um.

## Control-language comparison written to a file
In the main bench, `(b0 > 0.9)` inside a `let` made ngspice redirect the output to a file named `0.9)` and leave the code undefined. The comparison now uses `gt`.

## Held phase cut short in the settle bench
The first `signoff sim` settle run at ss read 33 mV of settling error. The held amplify phase was a single pulse whose period was left at one normal period, and ngspice ends a pulse at its period, so the phase fell after 20 ns instead of 109 ns. Both phases were then low, the amplifier inputs floated, and the "held" value drifted. Each held pulse now has a period longer than itself.

## Follower in triode at ss_cold
The first whole CI run gave a gain of 1.40 and a residue error of 180 mV at ss_cold. The second stage was a regular pfet_01v8, whose Vsg at ss, -40 C and 1.62 V put the follower drain D at 0.56 V with S at 0.42 V, so Min sat in triode and the local loop lost its gain. The second stage is now pfet_01v8_lvt (72/0.35), which lifts D to 0.86 V at that corner, and the open-loop gain at the operating point reads 2.01 to 2.03 over the four corners.

## Reduced untrim deck started far from its common mode
The untrim deck starts with the supply up and the CM control node at an initial condition. With 0.745 V (the level of an earlier, narrower actuator) and a 130 ns record, the output common mode was still 0.2 V low at ss and the gain read 0.86 to 1.19. The initial condition is now 0.64 V and ten periods run before the record.

## Sampling bandwidth set by the signal gate's own capacitance
After the design review of the first whole circuit, the top-plate precharge switch was thought to set the sampling time constant. A small ac run of the sampler (schematic, tt) showed the input node itself at 0.973 of the source at 45 MHz: the 400 um PMOS of the signal transmission gate put about 0.7 pF of gate on each input behind the 200 ohm source. The gate is now a bootstrapped 100/0.15 um nfet_01v8_lvt, and the top plates are shorted to each other while tracking, so the differential sampling current no longer flows through vcmi. The gain at bin 29 at the amplifier input went from 0.947 to 0.979 of the calibration-level gain at tt (sampler_channel bench, schematic, recorded in runs/sampler_channel.md).

## Amplify switch too small for the larger follower
With the follower Min at 12/1 um, a 1.5 um amplify switch left the amplifier input still moving 0.32 mV at the end of the phase. The switch is now a single 2.5/0.35 um pfet_01v8_lvt (sampler_channel bench, tt).

## Sampler bench read the wrong instants
The first sampler bench changed its input at channel 2's sample instant, and its Ron staircase read one step late. Both were mended when the bench moved to the signoff form.

## Main record sources
ngspice cannot call a function inside a branch of a conditional in a B-source (`no such function` at the source line), so the main and thd decks select the parts of their input sequence with products of comparisons.

## Comparator decisions disturbed at ss_cold
In the first whole circuit the StrongARM needed 1.2 to 3.1 ns to resolve at ss_cold while its inputs were disturbed 0.35 ns after clkc, and 3 of 10 decisions in main were wrong. The front end now samples the residue at the end of ph2 and the latch fires in ph1 (design review L1). Three slips on the way: the preamplifier overloaded on the latch-side step and recovered too slowly, so its outputs are now shorted until the far plates settle; the residue switches first opened on p2 and the far plates followed the other channel, so they now open on p2e two stages after the hold release; and the hold and residue switches were one gate stage apart (52 ps at ff), so the hold is now driven straight from p2e (cmp bench, schematic, runs/comparator_cmp.md).

## Comparator offset too large for the trim range
With the new front end the offset at the residue read 3.6 mV sigma over 10 fixed-seed samples at tt, because the front end's division halves the signal at the latch side. The preamplifier's offset is now stored on coupling capacitors during ph2, and the latch's cross-coupled pair is wider, which gives 1.88 mV sigma at tt and 2.55 mV at ss_cold (runs/comparator_offset.md). A first try of the storage without the preamplifier short gave 6 of 12 wrong decisions at tt, because the far-plate transient drove the preamplifier to its limit.

## Output common mode pumped by the CMFB at ss_cold
In main at ss_cold the output common mode climbed from 0.90 V before calibration to 1.01 V over the full-scale staircase. The CMFB's NMOS switches at the control node were regular devices, which at ss_cold and 1.62 V barely conducted against their body-raised threshold, so the CF2 bottom plates floated and each full-scale residue pumped charge off the control node. They are now nfet_01v8_lvt.

## Slow tail on every step from the tail cascode
In main at ss the output overshot to 436 mV and was still falling by 3 to 8 mV/ns at the end of the amplify phase (390 mV), so calibration (which samples at p2e's fall) and the gain row disagreed by 2.3%. The cascode of the tail (100/2 um) put its Cgs on the node between the tail devices, and that node's slow time constant carried current out of S after every step. The cascode is now 50/1 um and the Miller capacitor about 130 fF.

## Drawn core slower than its schematic
The first extraction of the drawn core read 20.9 mV of drift in the last ns before p2e's fall at ss (core_step bench), against 0.29 mV for the schematic, with 8% of overshoot, and in the whole circuit the settling error read 23 mV at ss and calibration ended at code 31. Parasitic capacitors were removed from a copy of the extracted netlist group by group: the 28 internal nodes of the RF and RD array (about 300 fF, two thirds of it coupling between neighbouring units of different chains) account for most of it, and the S-node wiring for the rest; the tail nodes, iref, the bias lines and the CMFB barely matter. The Miller capacitors are now 9 x 9 um (about 165 fF), which brings the drift to 2.35 mV at ss, 1.16 mV at ss_cold, 1.02 mV at ff and 8.69 mV at tt (core_step, extracted, runs/layout_core.md). The real fix is an array with fewer couplings between chains, which is not drawn yet. A wider track pitch in the array's channel made the coupling worse (210 to 246 fF) and was dropped.

## Comparator decisions biased while the residue slews
On the extracted core at ss (85 C, 1.62 V) both searches ended at code 31 and the calibrated gain read 1.929. The comparator's nodes, written out during calibration in a copy of the main deck, showed that every trial was decided as gain high, at residues of 387 to 404 mV against the 400 mV level. In calibration the residue starts from the other channel's zero every period and at ss slews for about 6 of the 9.4 ns of ph2. Its motion reached in_p - in_n through the hold switches as several mV, and the preamplifier (25 kohm loads, about 3 ns) had not followed it back when its offset was stored at p2e's fall, so the latch saw 20 to 100 mV of stored error. The comparator bench, whose residue stepped within 0.2 ns, did not show it. The bench now has eight periods whose residue slews from zero as in calibration, which the former comparator decided wrong four times at ss. The comparator now shorts in_p to in_n during the hold, has preamplifier loads of a third (three times the current) and 3.5 um storage capacitors, and decides all 20 periods right at every corner. Wider hold switches alone changed nothing, and a 24 um short shifted both thresholds by its release charge (cmp bench, schematic, runs/comparator_cmp.md).

## Model settling fitted to one time constant
The first settling model, a slew segment and one time constant fitted to whole steps, missed the end of the phase by about 6 mV, because the steps end in a slower tail. The fit is now weighted towards each step's tail (model bench, runs/model_bench.md).

## Model gain from the DC curve alone
With the gain against code taken from the DC runs only, the model's calibrated gain at ss_cold came out 0.45% below the transistors' at their code, because the trim step at the end of an amplify phase is smaller than at DC. The model now fits the segment conductances at the end of the phase from pairs at codes 15 to 24, beside the DC ones.

## Overshoot that depended on the trim code
With the Miller capacitors enlarged to cancel the array's delay at code 16, the drawn core's step at ss read 2.35 mV of drift at code 16 and 19.2 mV at code 31 (core_step, extracted). Every internal node of the RF and RD chains went out on a met3 stub to a met2 track that ran along the other chains' tracks, which put 209 fF on those nodes, over half of it coupling between chains. At a high code a fifth of the feedback current bypasses RF through the trim segments, so the chain's delay no longer matched the compensation. Each chain now fills its own half of the array with its units joined by met1 straps (70 fF on the internal nodes, 11 fF of it between them), and a small capacitor CF across RF balances the divider against the capacitance on S, so Cc is sized for margin again (runs/layout_core.md, runs/core_feedback.md).

## Feedback capacitor above the balance point
A CF of 5 x 5 or 8 x 8 um across RF made the step slower instead of faster (41.9 and 78.0 mV of step error at ss on the schematic), because above the balance a CF puts a pole at 1/(RF CF) below its zero and leaves a tail of a few ns. CF is now 3.5 x 3.5 um (runs/core_feedback.md).

## Smaller Miller capacitor at the former I1
At 50 uA a Cc of 5 x 5 to 7 x 7 um overshot by up to 44% with a ring of about 7 ns at ss, because Min cuts off while Cc slews at I1/Cc. I1 is now 100 uA (runs/core_feedback.md).

## Amplify switches of the two channels nearly overlapping
A first faster clock path took the falling edge of each phase through one 0.25 um long inverter, and the two channels' amplify switches were then only 6 to 14 ps apart. The falling edge now passes through a normal inverter after the fast copy (sampler_tb, schematic, runs/clock_path.md).

## Comparator fired before its preamplifier short ended
With clkc moved to 1.5 ns after ph1 rises, the latch fired while the preamplifier's outputs were still shorted, and 3 cmp decisions were wrong at ss. The delay line now puts clkc about 2.1 ns after ph1 at ss, after the short ends (runs/clock_path.md).

## First decision after enable wrong
When the comparator's preamplifier bias started only with its enable, it had reached 0.57 of its settled 0.68 V at the first decision, which came out wrong at ss. The bias now stays on and a series device gates the tail, at about 10 uA of idle current (runs/clock_path.md).

## One-sample memory above its row
The settle bench reads 14.0 to 15.7 mV for a 1 V step against the project's 10 mV. About 14 fF of real capacitance sits on each amplifier input (Min's gate to its drain and its bootstrapped gate, both channels' amplify-switch junctions, the estimated and extracted wiring), and the amplify switch releases 3.8 to 4.7 fF more of signal-dependent channel charge when it opens, which an ac probe cannot see (runs/memory_breakdown.md). No single term is as large as the 5.6 fF the row needs removed, and the row stays in the pending list.

## Step overshoot from the follower's gate charge
The 1 V step of the settle bench peaks 6.6% (ss), 8.6% (tt) and 15.5% (ff) of the step beyond its held value with 50 MHz phases, and relaxes before the phase ends. The amplifier input itself goes past its top plate (at ss ainp - ainn reaches -277 mV while the top plates hold -229 mV). The new sample reaches Min's gate within the amplify switch's time constant while S follows at the loop's speed, so Min's Vgs swings by about 0.17 V, and as the loop restores it the follower's gate charge flows back through the few-kilohm amplify switch and drives the gate past the top plate. A part remains with the input's excursion removed. It comes from the feedback divider, whose capacitance on S (about 122 fF of drawn wiring beside the devices) stands against a 27 fF CF, so the closed-loop gain rises above 1 + RF/RD at a few hundred megahertz. A 10 um amplify switch cut the overshoot to 1.41% at ss but left 4.8% at tt and 9.4% at ff, and its channel took 2.2% off the gain at code 16 and raised the memory from 15 to 25 mV, so it was not taken. The row stays open, with the attempts in runs/step_overshoot.md.

## Bootstrapped switch grounds its capacitor before the gate falls
At the end of each track phase hold grounds the boot capacitor's bottom while the gate is still tied to its top, so xbi and xmain pull the input and the floating bottom plate down, by about 0.5 V at ff, before the vcm switch closes. The top plate already floats, so the sampled charge does not change, but the input line and both top plates take the dip. Grounding the bottom from the complement of on, after the gate has left the capacitor, removed the dip but took the sampler's own THD at ss_cold from -78.8 to -68.7 dB (-70.1 dB with a NOR of on and the complement of hold), and it left the step's overshoot as it was, so it was not taken. The dip stands in signoff/pending (runs/step_overshoot.md).

## Output common mode sagging after full-scale steps at ff, 1.62 V, 85 C
At ff with low passives, 1.62 V and 85 C, the main bench read the output common mode at 0.839 V at a phase end and its start-up at 1309 ns, both right after full-scale steps of the staircase, while the idle level was 0.873 V. A full-scale level held for several periods settles back to the idle level, so the sag is a response to the step. The step pulls the shared NMOS bias vbn down by about 10 mV through the gate-drain capacitance of the output sinks and of the tail cascode whose S falls, which enters triode near 0.28 V. vbn has one 2/0.5 diode at 20 uA and 0.2 pF, so it takes some 10 ns to recover. The tail devices sit at a Vds of 0.19 V at that crossing, at the edge of triode, so both lose current while vbn is low and the output common mode falls 20 to 27 mV at the phase end. Holding vbn with an ideal capacitor in a design copy removed most of it, while holding vbp and vbpc or opening the CM loop did not (runs/cm_excursion.md). The idle level was low as well, because Mcm carried 12.9 uA against its replica's 20 uA and vctl settled 28 mV below vbcm.

Two fixes were tried and neither is in the sources. A stiffer vbn (four diode units and about 7 pF) removed most of the sag, but it also removed a kick that had been hiding part of the step's slow tail, and core_step at ss and code 31 rose from 2.78 to 4.05 mV against its 4 mV row. A tail reference of 42.5 uA instead of 40 uA centred the CM loop (0.852 to 0.908 V and 729 ns at the crossing, and a DC gain of -12.0 instead of -10.4 at ff), but the model's search at tt then ended at code 16 against the transistors' 14, because the first calibration residue after the idle wait reads about 0.17% below the later ones and the model's first decision sits within 0.1 mV of the threshold, so the locked model row read 0.804 pp. The n-diffusion vcmi reference (THD at the fast, hot, low-supply crossing, below) gave the tail devices their headroom at this crossing, and its output common mode (0.880 V) and start-up (19.3 ns, main bench, extracted core) now hold.

## Gain for a held input

The gain after trim read 2.053 at tt for +-200 mV held on both channels, against 2.015 after a zero sample, which the search trims. The shared amplifier inputs are not reset between the channels and kept about 1.6% of each sample in the next, so a held input read the trimmed gain plus that memory, and a sample after an opposite one about as much less. Every gain pair of the benches followed a zero sample, so none saw it. Each channel now carries two 9.5 fF capacitors that take both inputs' voltages while it tracks and hand them over crossed while it amplifies, which took the memory in sampler_channel from 1.60% to -0.04% at tt. Their load lowered the gain at each code by about 2%, and the codes by four, so RF gained two units and a shorter fixed segment to bring the codes back near mid-range (runs/memory_cancel.md).

## THD at the fast, hot, low-supply crossing

THD read -38.34 dB at ff with 1.62 V and 85 C, nearly all third harmonic. wg_bias set S through vcmi with 20 uA in a res_high_po resistor, and with low resistors and hot transistors S fell to 0.373 V, so the tail I2 and its cascode sat at the edge of saturation, and their conductance at S added to 1/RD and moved with the signal. No bench ran thd at that crossing. A 26 um resistor instead of 23 um lifted S by about 50 mV and read -46.0 dB there, but it took Vds from Min at ss_cold, where the untrimmed gain then fell to 1.889 against the locked 1.91. The reference is now an n-diffusion resistor, whose larger temperature coefficient and narrower corner spread lift S to 0.463 V at the crossing and lower it to 0.442 V at ss_cold, and THD reads -52.2 dB there (thd bench, extracted core, runs/tail_headroom.md).

## Untrim samples stopped by a tie cell

Two of the 20 untrim samples at ss_cold stopped at a phase edge with a time step too small, in nodes of the core and the clock generator. The bench tied its constant controls to the rails through sky130_fd_sc_hd__conb_1, whose 45 nm poly strap carries a mismatch sigma of about 80% in the kit's models. Both samples drew a negative strap, and the lo net rang at the time step's rate up to 34 V and 177 V. The seeds of the earlier circuits had missed it only because every netlist change reorders the draws. The bench now drives those controls from sky130_fd_sc_hd__buf_2 cells at the rails.

## Planted calibration fault inside the residue row

With the n-diffusion reference, the planted fault that uncrosses the n side's calibration switch ended the search at code 8 with a gain of 2.075 at tt, and its worst residue error over the staircase read 19.2 mV, inside function_tt's 20 mV, so the sign-off failed its faults check. The gain row catches it, but the gain row runs main at every corner. A row of the project's own holds the gain at tt alone, gain_tt, and the fault is judged by it.
