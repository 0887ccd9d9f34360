Design review
=============

The findings R1 to R10 come from the design review of the plan, which worked concrete cases through it and kept only faults shown with a failing case. S1 comes from a second reading of the plan. L1 to L7 come from the review of the first whole circuit, whose waveforms and netlists were read at every corner after a CI run. D1 to D6 come from the review of the drawn core, the model and the flow, and M1 to M5 from the review of the plan for speed and the MDAC mode; the rows below keep those that bear on the multiply-by-two amplifier (D5, the model's settling, stands in ``signoff/pending`` as model_settling, and M2 to M4 concern the MDAC mode, which is not built). E1 to E6 come from the review of the reworked core, which read its settle waveforms at every corner and ran the whole circuit at crossings, and N1 to N5 from the review of the orders that followed it. The table keeps each finding, its severity, the fix that the design now carries, and the test or run that covers it. Rows marked *planned* have no test yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The common-mode loop was positive feedback: vocm = vS + RF (I2 - I1), and a passive SC CMFB raises its control node with vocm, so the output latches to a rail at power-up.
     - Serious
     - The control steals current from the reference of the shared I2 mirror (I2 = n (Iref - Icm)), one inversion in the loop. Each stage's sign is written in ``spice/wg_core.spice``.
     - The stab bench prints ``cm_dc_gain`` with its sign (negative is negative feedback) and ``vocm_step_mv`` for a +20 mV step on vcm at tt; main from zero supply (output_cm, startup).
   * - R2
     - The flat capacitive divider gave the CM loop a fast gain of 8.4 and about 7 degrees of margin.
     - Serious
     - A hold capacitor of about 0.9 pF on the control node keeps the fast gain under 2.5 while the CF2 refresh gives the DC gain; the actuator is wide enough for a DC gain near 10.
     - pm_cm at every corner (stab bench); startup (main.ready_ns).
   * - R3
     - The compare level had the wrong sign, so every decision was the same and both searches ended at 0 and 31.
     - Serious
     - The calibration input is paired direct with the compare level crossed, so the threshold is vod = -2 vcal in both polarities.
     - The logic bench, whose analog model applies the sampler's -2 sign apart from the RTL; the gain row at every corner. Cases whose combined offsets push a search past code 0 or 31 are printed as listed misses (see the last row).
   * - R4
     - The first decision of each search judged a stale sample.
     - Serious
     - The select and the polarity change one period ahead of each search, and one decision is discarded after start and after the swap.
     - The logic bench (cycle-accurate sample-then-amplify, a -250 mV or +250 mV signal input unlike the calibration input, ideal codes 4, 16 and 28), and the whole circuit calibrated with -250 mV held on the signal input at every corner (``make -j4 calibration-signal``, ``runs/calibration_signal_input.md``), which ends on the same final codes as main in the CI run at every corner (18, 19, 14 and 15).
   * - R5
     - A four-input StrongARM turned output common mode into gain error and kept its offset.
     - Serious
     - A two-input StrongARM behind a switched-capacitor front end on matched MIM units.
     - The comparator common-mode sweep from 0.85 to 0.95 V at tt and ss_cold (``cmp_cm`` bench, ``runs/comparator_cm_tt.md`` and ``runs/comparator_cm_ss_cold.md``), and the comparator's offset over 10 fixed-seed samples at tt and ss_cold (``runs/comparator_offset.md``). The model's calibration yield over 1000 draws, comparator offset included (``runs/model_yield.md``).
   * - R6
     - Settling measured against a held level counted the no-reset memory Cp/(Cs+Cp).
     - Serious
     - The settle bench takes the error against the same sample held ten times longer and reports the memory term apart.
     - settle.err_mv at ss and ss_cold (the locked row settling), and settle.memory_mv at every corner (the project row memory, see L5).
   * - R7
     - Amplifier output offset could push one polarity's search off the end of the trim.
     - Serious
     - I1 and I2 sized for matching; offset budget 6 mV at 3 sigma.
     - Calibration over 20 mismatch samples at ss (``make calibration-mismatch``, ``runs/calibration_mismatch_ss.md``: every gain within 1.976 to 2.015, one search at code 31 in 3 samples) and the model's calibration yield over 1000 draws (``runs/model_yield.md``: 82 of 1000 searches at code 0 or 31 at ss, one part in 1000 outside 2 +-1.5% at ss and at ss_cold). The output offset is larger than its budget (see S1).
   * - R8
     - Uneven conductance-trim steps and a quantization budget of +-0.2%.
     - Moderate
     - Step between 0.3% and 0.6% over the range, one step (+-0.5%) in the gain budget.
     - The model bench's DC gain at all 32 codes at every corner, fitted to 0.01% (``runs/model_bench.md``, ``doc/gain_code.png``): steps of 0.37 to 0.57% of the gain at DC over the corners, inside the planned 0.3 to 0.6%. The worst final-code error against each part's own gain-against-code curve over 1000 model draws is 2 codes at tt, 7 at ss, 4 at ss_cold and 1 at ff (``runs/model_yield.md``), the large ones where a search reaches an end code.
   * - R9
     - The CPU budget did not add up.
     - Moderate
     - untrim is a reduced deck; faults aim at short checks; each bench's CPU time is recorded.
     - After ``signoff run``, ``make test`` prints the ngspice run time of every run and the sum for each bench (one thread each), from each run's own ``rusage`` line. In the CI run of commit 4f20f1b (extracted core) a whole-circuit run took 5.1 to 9.2 minutes of one thread, over the 6-minute budget (listed in ``signoff/pending``); in the CI run of commit 6b1c695 the whole sign-off took 130.2 thread-minutes, within 180, and 21 min 23 s of wall time on 8 cores.
   * - R10
     - The THD budget closed only in quadrature, and the signal switch was undersized.
     - Moderate
     - Allocations summed linearly; the signal transmission gate sized at ss_cold.
     - thd at every corner; the sampler alone (``sampler_tb`` bench, ``runs/sampler_tb.md``). The transmission gate met 37 ohm but left the sampler alone at about -47 dB at ss_cold, so the signal switch is now a bootstrapped nfet_01v8_lvt, whose Ron moves by at most 0.6 ohm over the input range; the sampler alone reads -72.4 dB at ss_cold and -69.4 dB at tt (schematic, recorded run).
   * - L1
     - At ss_cold the StrongARM took 1.2 to 3.1 ns to resolve, but the residue switches opened and the latch inputs were reset about 0.35 ns after clkc, and a kick whose sign follows the compare level reached the latch first. Three of ten decisions in main at ss_cold were wrong, all towards "gain high".
     - Serious
     - The front end now samples the residue at the end of ph2 (latch-side plates held during ph2 and released on p2e's fall, residue switches opened two gate stages later), takes the DC compare level during ph1, and fires the latch about 3 ns into ph1, so most of ph1 is left to resolve. The preamplifier has an lvt pair and resistor loads, so its output sits at 1.28 to 1.54 V and gives the latch overdrive at 1.62 V and -40 C. On the extracted core at ss the residue still slews for most of ph2 and the preamplifier's stored offset lagged it, so every trial read gain high and both searches ended at code 31. in_p and in_n are now shorted together during the hold, and the preamplifier's loads are a third as large, so its stored offset has settled when p2e falls.
     - The ``cmp`` bench in CI at every corner (rows ``comparator_decisions``, 20 decisions 1 mV either side of both compare levels, eight of them on a residue that slews from the other channel's zero as the core drives it at ss, and ``comparator_resolve``, a third of the window less the worst resolve time), and ``main.gain`` at every corner. The crossings are recorded in ``runs/crossings.md``; the block records in ``runs/comparator_cmp.md``.
   * - L2
     - At ss_cold the output common mode overshot to 1.23 V after power-up and was still 1.03 V at the first trial; vcmi was still rising at 1.3 us, and the first search locked high.
     - Serious
     - The logic waits 24 clock periods after start before its first trial (start may come right after reset); vcmi comes from a unity-gain OTA in ``wg_bias``; the CMFB refresh switches are lvt and part of the hold capacitor returns to vdd, so the control node rises with the supply. Main, thd and settle raise start 20 ns after reset falls.
     - ``runs/core_startup.md`` (vocm within 5 mV 420 ns after the ramp at ss_cold, vcmi within 110 ns); the logic bench checks the wait (cal_sel on the 29th edge after reset, a reset inside the wait restarts it); the gain-drift rows below.
   * - L3
     - The gain moved with the operating point: 1.1% for 56 mV of vcmi at ss_cold, and 0.6% in 1 us of a constant input, because the tail's output conductance and the input common mode set part of it.
     - Serious
     - The tail I2 is cascoded (lvt cascode on vbn), the follower is longer (12/1), and vcmi is held by the OTA.
     - Project rows ``gain_drift_main``, ``gain_drift_thd`` and ``gain_drift_settle``: each channel's +-200 mV pair after a zero sample, taken soon after done and again at the end of each whole-circuit record, must agree within 0.2% at every corner. The gain against +-25 mV of input common mode is recorded in ``runs/core_dc.md``.
   * - L4
     - Both channels sampled the calibration level, so the charge-sharing loss Cp/(Cs+Cp) never showed in calibration, and the gain for unrelated samples was 1 to 1.6% lower than calibrated; the gain at bin 29 read 1.85 at tt against 1.98 at the calibration level.
     - Serious
     - Channel 2 takes vcm on its calibration pins, so it samples zero during calibration and each calibration sample follows a zero sample. The gain rows take +-200 mV samples that follow a 0 V sample, and the main staircase visits each level after the opposite full-scale level. The signal switch is a bootstrapped nfet, the top plates are shorted while tracking, and the amplify switches are a single small PMOS.
     - ``main.gain`` (pairs after a zero sample), ``thd.gain_bin29`` beside ``thd.gain_level`` at every corner, the project row ``memory`` (``settle.memory_mv`` at most 10 mV for a 1 V step) at every corner; ``runs/sampler_channel.md``.
   * - L5
     - settle.memory_mv took its reference 200 ns before the held sample, while the output still drifted, and read 30 to 46 mV.
     - Moderate
     - The memory is now the same channel and input held after an opposite-sign and after a same-sign predecessor, two periods apart, after calibration.
     - ``settle.memory_mv`` and the row ``memory``; the measurement's tests in ``tests/test_settle.py``.
   * - L6
     - At code 16 the untrimmed gain read a mean of 1.936 at ss and 2.025 at ss_cold, 2 of 40 samples below 1.91.
     - Moderate
     - The weak vcmi source (about 40 kOhm, kicked to 1.30 V at ss and 1.07 V at ss_cold) and the tail's conductance set the temperature coefficient; both are fixed as under L3. I1 (40/2) and the resistor units (wider) are sized for matching.
     - ``gain_untrimmed`` (untrim, 20 samples at ss and ss_cold); ``runs/core_untrim.md``.
   * - L7
     - A waveform file whose last row is cut inside a number, and a THD schedule whose second half is one period late, both gave confident figures.
     - Moderate
     - The wave reader refuses a file that does not end with a newline and a last row whose numbers have fewer digits than the first row's; the THD measurement refuses a record whose samples are not evenly spaced.
     - ``tests/test_gain.py`` (cut_last_row, cut_last_number), ``tests/test_settle.py`` and ``tests/test_thd.py`` (cut_last_row, second_half_late).
   * - S1
     - Comparator offset had no place in the trim-range budget. A part with an untrimmed gain of 2.09, 6 mV of output offset and 15 mV of comparator offset needs about code 27, but one search clips at 31 and the other ends at 14, and the average misses 2 +-1.5%.
     - Serious
     - The design is held to a combined offset, output plus comparator referred to the residue, of at most 6 mV at 3 sigma (4 codes of 1.56 mV at 400 mV), with the untrimmed gain within 2 +-3% (8 codes) of code 16, so that each search stays inside codes 1 to 30. The comparator stores its preamplifier's offset and reads 2.85 mV sigma at tt and 3.39 mV at ss_cold (``runs/comparator_offset.md``, on the faster preamplifier that calibration at ss needs), and the core's output offset reads 4.7 to 4.9 mV sigma (``runs/core_dc.md``), so the bound is not met and stands in ``signoff/pending``. Over 20 mismatch samples at ss (``make calibration-mismatch``, ``runs/calibration_mismatch_ss.md``) every calibrated gain lands within 1.976 to 2.015, but in 3 samples one search ends at code 31.
     - The logic bench keeps the case as a listed miss; calibration over mismatch at ss shows how often a search reaches code 0 or 31.
   * - D1
     - The drawn core's 1 V step overshot at ss (16.9 mV of settling error at code 19), and its step depended on the code (core_step at ss: 2.35 mV at code 16, 19.2 mV at code 31), because 209 fF on the internal nodes of the RF and RD array, over half of it coupling between chains, delayed the feedback and Cc had been enlarged to cancel that delay.
     - Serious
     - Each chain fills its own half of the array with its units joined by met1 straps, so no internal node runs along another chain (70 fF on the internal nodes, 11 fF between them). A 3.5 x 3.5 um CF across RF balances the divider against the capacitance on S, and Cc is 8 x 8 um. The trim-gate bulk stubs sit between source and drain, which cut the segment ends' coupling to S from 40 to 19 fF. The drawn core's schematic cannot carry ideal capacitors (the drawn cell's LVS refuses them), so the drawn form's loads were added in design copies outside the product (``runs/core_load.md``).
     - Project rows ``core_step_code0`` and ``core_step_code31`` (step error at most 4 mV at ss and ss_cold, core alone, extracted); settling at ss and ss_cold (locked row); ``runs/layout_core.md`` and ``runs/core_feedback.md`` with codes 0, 16 and 31. At ss_cold and code 0 the extracted core reads 7.21 mV and stands in ``signoff/pending``; the 113 fF of wiring on each S node still gives the drawn core more overshoot than its schematic at codes 16 and 31.
   * - D2
     - With 100 MHz phases the output left about 1 ns after the phase edge, slewed at 0.38 V/ns and ended the 4.4 ns pulse 140.5 mV short at tt.
     - Serious for the 100 MHz mode
     - The amplify phases now rise four gate stages from the pin (the top-plate switch is on 409 ps after the pin edge at ss, 988 ps before), and I1 is 100 uA, which slews Cc at about 1.2 V/ns. The closed-loop time constant, about RF times Cc, is still near 1.5 ns at the slow corners, far from the 0.45 ns the mode needs.
     - Project rows ``settling_100mhz_corners``, ``gain_100mhz`` and ``power_100mhz`` (settle bench with 100 MHz phases), the locked stretch row ``settling_100mhz`` at tt; ``runs/clock_path.md``. The settling and gain rows stand in ``signoff/pending``.
   * - D3
     - The whole-circuit gain spanned about +9.7% to -4.9% about 2 from code 0 to 31 at ss, so searches ran off the low end.
     - Moderate
     - A fixed res_high_po_0p35 segment of 312 um in parallel with RF and trim segments on the width-specific model (the one Magic extracts) put code 16 at 2.014, 2.003, 1.981 and 2.018 (tt, ss, ss_cold, ff, untrim nominal on the schematic) with +7.3% to -5.4% of range and steps of 0.37 to 0.42% about code 16 (``runs/core_feedback.md``).
     - Calibration over 20 mismatch samples at ss (``make calibration-mismatch``, ``runs/calibration_mismatch_ss.md``); the model's searches at code 0 or 31 per 1000 draws (``make model-records``, ``runs/model_yield.md``).
   * - D4
     - The combined output and comparator offset was about 17 mV at 3 sigma against 6 mV.
     - Moderate
     - Not fixed. The core's output offset reads 7.9 mV sigma at ss and 8.3 mV at ss_cold with the doubled I1 (10 fixed-seed samples), shared about equally by Min, I1 and the tail (``runs/core_load.md``, by sensitivity); larger I1 and tail devices cut it to 8.5 from 11.6 mV in a copy but were not taken untested on the step.
     - ``runs/core_load.md``, ``runs/comparator_offset.md``; the pending rows ``offset_budget`` and ``comparator_offset``.
   * - D6
     - The one-sample memory read 14.0 to 15.7 mV, more than the 12.4 fF that an ac probe finds on each amplifier input explains.
     - Moderate
     - Not fixed. The breakdown finds 14.2 fF of real capacitance on each input of the extracted core at tt (Min's gate to its drain 3.7 fF, both amplify switches' junctions 2.2 fF, wiring 6.9 fF) and 3.8 to 4.7 fF of signal-dependent channel charge that the amplify switch releases when it opens (``runs/memory_breakdown.md``).
     - The project row ``memory`` at every corner (in ``signoff/pending``), with the breakdown in ``runs/memory_breakdown.md``.
   * - M1
     - clkc fired 4.3 to 4.7 ns after ph1 rose at the slow corners, after ph1 had ended with 100 MHz phases, so the searches acted on stale decisions.
     - Serious
     - clkc now fires about 2.1 ns after ph1 rises at ss, after the preamplifier short ends, which leaves at least three resolve times before the next ph2 at both rates. The residue short's n-well is on cmp_p, so it conducts at ss_cold.
     - Project rows ``comparator_decisions_100mhz`` and ``comparator_resolve_100mhz`` (cmp bench with 100 MHz phases, every corner); the settle bench prints code_a and code_b of the 100 MHz calibration.
   * - M5
     - The comparator alone reads 8.6 to 10.2 mV at 3 sigma, above the combined 6 mV, so cutting I1's term cannot close the budget.
     - Moderate
     - Not fixed. The comparator reads 3.50 mV sigma at tt and 4.27 mV at ss_cold on the present timing (``runs/comparator_offset.md``); more gain ahead of its offset storage is not built.
     - ``runs/comparator_offset.md``; the pending row ``comparator_offset``.
   * - E1
     - The model bench's comparator deck accepted only the decisions 0, 0, 1, 1 at -401.5 to -398.5 mV, and at ss and ss_cold the threshold lay between the first two, so model_agreement gave no value there.
     - Serious
     - The deck sweeps the residue over +-10 mV of the compare level in 5 mV steps, then in 1 mV steps inside the step where the decision changes, and fails with its reason beyond that range or on a non-monotonic decision list. The model also carries the first sample after a code change, fitted from its step deck.
     - The locked row ``model_agreement`` at every corner in CI; the comparator bracket's tests in ``tests/test_model.py``; ``runs/model_bench.md``.
   * - E2
     - The 1 V step peaked 6.7% (ss), 8.6% (tt) and 15.8% (ff) of the step beyond its held value with 50 MHz phases, starting at the amplifier's input.
     - Serious
     - Not fixed. The input's part is Min's gate charge moving with its Vgs while S catches up, driven through the amplify switch's resistance; the rest is the feedback divider, whose drawn capacitance on S outweighs CF. A wider amplify switch halved the overshoot at tt but cost 2.2% of gain at code 16 and 10 mV of memory, and was not taken (``runs/step_overshoot.md``, ``doc/failures.md``).
     - The project row ``overshoot`` (settle bench, every corner, in ``signoff/pending``) and its measurement's tests in ``tests/test_settle.py``.
   * - E3
     - At ff, 1.62 V and 85 C with low passives the whole circuit read the output common mode at 0.839 V, the residue error at 21.4 mV and the start-up at 1309 ns, one excursion of the common mode after full-scale steps.
     - Serious
     - Each full-scale step pulled vbn down, and the tail devices, at 0.19 V of Vds there, lost current until it recovered (``runs/cm_excursion.md``). The n-diffusion vcmi reference under Tail headroom gives them their headroom (``doc/failures.md``).
     - Project rows ``output_cm_ff_hot_low``, ``function_ff_hot_low`` and ``startup_ff_hot_low`` (main bench at ff with vdd 1.62 V and 85 C); the crossings record with the main bench (``make crossings``, ``runs/crossings.md``).
   * - E4
     - The model drew the core's output offset and the comparator's offset with the sigmas of the former core.
     - Moderate
     - The sigmas come from the untrim record over 20 mismatch samples at ss and ss_cold and from the comparator's offset record, through ``python -m wgain.sigmas``, which writes ``python/wgain/model_sigmas.json``; a corner without a record takes the larger recorded sigma.
     - ``runs/core_mismatch.md``, ``runs/model_yield.md`` (searches at code 0 or 31 per 1000 draws) and the generator's tests in ``tests/test_sigmas.py``.
   * - E5
     - README figures, the CPU row and the mismatch and crossings records described earlier circuits.
     - Moderate
     - Every README figure names the CI run or the record that made it; the mismatch calibration, the crossings, the model records and the 100 MHz record are remade on the final circuits.
     - ``runs/calibration_mismatch_ss.md``, ``runs/crossings.md``, ``runs/model_spectrum.md``, ``runs/model_yield.md``, ``runs/settle_100mhz.md``.
   * - E6
     - The drawn core's schematic was to carry its layout's loads, which its LVS refuses.
     - Minor
     - The drawn core's schematic carries no wire loads and its extracted netlist stands for it in every whole-circuit run; design copies with loads stay outside the product.
     - The extracted core in every whole-circuit bench.
   * - N1
     - The overshoot aim read a factor of 2 apart against the held value or against the step.
     - Serious
     - The figure is the peak beyond the held value divided by the step (held value less the previous level), at most 2% with 50 MHz phases.
     - ``settle.overshoot_pct`` and its known-answer tests (both step signs, a step unlike its held value, a garbled record).
   * - N2
     - The start-up figure at the crossing was the common-mode excursion after a full-scale step, and a common mode that settles late could pass start-up while the searches run on it.
     - Serious
     - A project row holds the output common mode and vcmi at the first calibration trial within 5 mV of their settled values.
     - Project rows ``first_trial_vocm`` and ``first_trial_vcmi`` at every corner and ``first_trial_vocm_ff_hot_low`` and ``first_trial_vcmi_ff_hot_low`` at the crossing (main bench, ``python -m wgain.trial``); the vocm rows stand in ``signoff/pending``.
   * - N3
     - The run-time table summed ngspice's elapsed time, and the sign-off would not fit 150 CPU-minutes.
     - Serious
     - Each deck prints ngspice's own user and system time (``python -m wgain.cputime`` from the deck), which ``make test`` sums; the 100 MHz settle rows at ss, ss_cold and ff run outside CI (``make settle-100mhz``), and the untrim bench settles for ten periods instead of twenty.
     - The run-time table of ``make test``; the pending row ``whole_circuit_cpu`` where it is over.
   * - N4
     - The fallback dropped the met cmp rows at 100 MHz, the only check on M1.
     - Moderate
     - The cmp rows with 100 MHz phases stay in CI.
     - ``comparator_decisions_100mhz`` and ``comparator_resolve_100mhz`` at every corner.
   * - N5
     - The model's sigmas would be taken before the step's fix changed the devices behind them.
     - Moderate
     - The sigma generator, the untrim mismatch record and the model records are run after the last change to the circuits.
     - The commit order of ``runs/core_mismatch.md``, ``python/wgain/model_sigmas.json`` and the model records.
   * - Held input
     - A held input read 2.053 at tt: the unreset shared inputs kept 1.6% of each sample.
     - Serious
     - Each channel's two 9.5 fF capacitors carry both inputs' voltages over crossed.
     - Rows ``gain_held`` and ``memory`` at every corner (main, settle).
   * - Tail headroom
     - THD read -38.3 dB at ff, 1.62 V, 85 C, with the tail stack at the edge of saturation.
     - Serious
     - An n-diffusion vcmi reference lifts S hot and lowers it cold.
     - Row ``thd_ff_hot_low``.
