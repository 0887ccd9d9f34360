# Sampling channels on the amplifier input

Each wg_sampler channel now samples the signal through a bootstrapped nfet_01v8_lvt gate (100/0.15 um, 0.8 pF boot capacitor) in place of the 200/400 um transmission gate. While tracking, the two top plates are shorted by a 30/0.35 um pfet_01v8_lvt, so the differential sampling current no longer flows through vcmi, and the switches to vcmi shrink to 8 um PMOS and 1 um NMOS. The amplify switch from each top plate to the amplifier input is a single 2.5/0.35 um pfet_01v8_lvt. In the top, channel 2 takes vcm on its calibration pins, so it samples zero while sel is high and each calibration sample of channel 1 follows a zero sample on ainp/ainn.

## Run

benches/blocks/sampler_channel.sp (bench sampler_channel) runs both channels, wg_clkgen, wg_bias and wg_core at code 16 (from kit tie cells), with the outputs loaded by 500 fF and the shared amplifier inputs by the 3 fF wire of the top. The core is the real load on ainp/ainn, not a stand-in. You run it with:

```
signoff sim signoff/wendel_gain.toml sampler_channel --corner tt --out build/sampler_channel_tt
```

The transient runs 1.19 us, and the deck then measures the differential capacitance on ainp with every channel switch off (an ac probe at 10 MHz at the operating point, with both phases low). For the probe, the 1 Gohm fixture on the core's CM control node (vctl) is set to the mean of vctl over the transient's last 80 ns, so Min is biased as it runs at each corner (0.627 V at tt and 0.687 V at ss_cold). The fixture was held at 0.64 V before, which read the ss_cold capacitance wrong. The segments are:

| Segment | Time | Input | Figures |
|---|---|---|---|
| Settling | 0 to 170 ns | zero | none |
| Calibration | 170 to 330 ns | sel high, pol 0 then 1: channel 1 takes +-200 mV from cal_p/cal_n, channel 2 takes vcm | cal_atten, cal_gain, ch2_zero_mv |
| Memory | 340 to 500 ns | 16 samples of +-200 mV: + + + + - + - + - - - - + - + - | memory_ch1_pct, memory_ch2_pct, steady_atten |
| Sine | 500 to 1190 ns | 250 mV peak at 45.3 MHz, 64 interleaved samples from 540 ns | bin29_ratio_ain, bin29_ratio_vod, thd_ain_db, thd_vod_db, image_ain_db |

Every figure is read at the end of the amplify phase (ph rise + 9.3 ns), as ainp - ainn (ain) and as outp - outn (vod). The memory of each channel is the change of a +-200 mV sample between a same-sign and an opposite-sign predecessor, divided by the change of the predecessor, averaged over both signs. bin29_ratio is the fundamental of the sine record per volt of input, divided by the calibration-level gain (channel 1 after channel 2's zero sample). ain_creep_mv is the change of ainp - ainn over the last 0.6 ns of a calibration sample's amplify phase, which shows whether the input node has settled when it is read.

## Results on the present blocks

Runs sch2_tt and sch2_sscold under build/h_clock, `signoff sim signoff/wendel_gain.toml sampler_channel --schematic --corner CORNER`, on the blocks of this tree with the schematic core (Min 12/1 um), about 70 s each.

| Figure | tt | ss_cold |
|---|---|---|
| vctl over the last 80 ns, the probe's fixture (V) | 0.627 | 0.687 |
| Capacitance on ainp, every switch off (fF) | 12.28 | 13.77 |
| Attenuation after a zero sample, cal_atten | 0.9676 | 0.9660 |
| Attenuation after a same-sign sample, steady_atten | 0.9806 | 0.9808 |
| One-sample memory, channel 1 / 2 (%) | 1.423 / 1.418 | 1.345 / 1.353 |
| Gain at bin 29 against calibration, at ain | 0.9776 | 0.9788 |
| Gain at bin 29 against calibration, at vod | 0.9780 | 0.9777 |
| THD at ain, harmonics 2 to 9 (dB) | -80.1 | -67.0 |
| THD at vod (dB) | -71.8 | -55.6 |
| Interleaving image at bin 3, at ain (dBc) | -52.0 | -57.2 |
| Channel 2's zero sample at vod during calibration (mV) | 5.60 | 5.82 |
| ain_creep_mv | -0.012 | 0.004 |
| Boosted Vgs of the signal switch at the sample's end (V) | 1.46 | 1.35 |
| Highest boosted gate voltage (V) | 2.53 | 2.40 |

With 1.246 pF on the node during amplification, a memory of 1.42% at tt is 14.2 mV for a 1 V step and 1.35% at ss_cold is 13.5 mV, against the row's 10 mV. The ss_cold capacitance of 13.77 fF at the running vctl agrees with the 14.00 fF that a copy of this deck with the same fixture read on the schematic core (runs/memory_breakdown.md), where the fixed 0.64 V read 22.3 fF (the snapshot below).

## Results on the first-cut blocks

wg_core, wg_bias and wg_clkgen were those of commit af16d4f (Min 8/0.5 um, vcmi from a replica diode), copied under build/ so that the changes being made to those blocks did not move the figures. Schematic, ngspice 45, one thread, about 55 s of CPU at tt.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Capacitance on ainp, every switch off (fF) | 12.26 | 12.77 | 14.21 | 11.90 |
| Attenuation after a zero sample, cal_atten | 0.9674 | 0.9656 | 0.9652 | 0.9648 |
| Attenuation after a same-sign sample, steady_atten | 0.9787 | 0.9788 | 0.9791 | 0.9784 |
| One-sample memory, channel 1 / 2 (%) | 1.26 / 1.28 | 1.23 / 1.23 | 1.14 / 1.14 | 1.39 / 1.37 |
| Gain at bin 29 against calibration, at ain | 0.9794 | 0.9797 | 0.9828 | 0.9820 |
| Gain at bin 29 against calibration, at vod | 0.9862 | 1.0167 | 0.9970 | 0.9904 |
| THD at ain, harmonics 2 to 9 (dB) | -70.5 | -72.0 | -64.5 | -73.9 |
| THD at vod (dB) | -68.0 | -60.2 | -56.5 | -66.6 |
| Channel 2's zero sample at vod during calibration (mV) | 5.1 | 4.4 | 4.5 | 5.3 |
| ain_creep_mv | -0.005 | -0.004 | -0.003 | 0.002 |
| Boosted Vgs of the signal switch at the sample's end (V) | 1.46 | 1.33 | 1.35 | 1.57 |
| Highest boosted gate voltage (V) | 2.53 | 2.40 | 2.40 | 2.64 |

The same bench with the transmission-gate sampler of commit af16d4f (channel 2 already sampling zero) gave:

| Figure | tt | ss_cold |
|---|---|---|
| Capacitance on ainp (fF) | 12.43 | 14.30 |
| Attenuation after a zero sample | 0.9739 | 0.9754 |
| One-sample memory (%) | 1.24 | 1.11 |
| Gain at bin 29 against calibration, at ain | 0.9470 | 0.9389 |
| Gain at bin 29 against calibration, at vod | 0.9362 | 0.9183 |
| THD at ain (dB) | -67.6 | -46.3 |

The gain at bin 29 moves from 5.3 to 6.1% below the calibration-level gain to 1.7 to 2.1% below it at the amplifier input. About 1.2 points of what is left is the one-sample memory (near bin 29 consecutive samples have nearly opposite sign, so the loss is about 0.96 times the memory), and the rest is the tracking bandwidth of the 200 ohm source, the signal switch and the top-plate short. A 50 um short instead of 30 um lowered the gain by another 0.5% and did not move the tt figure (0.9793), so it was not kept. At vod the ss figure is above 1 and the ss_cold one near 1 because the first-cut core's gain drifts over the record at those corners.

The attenuation falls by about 0.7% against the old sampler, because the top-plate short and the boot switch add junction capacitance to each channel's own top and bottom plates. That part is the same for every sample, so it is a gain shift that the trim takes, and it adds no memory.

## Results on the working tree of the moment

The same sampler with wg_core, wg_bias and wg_clkgen as they stood in the working tree while the core was being reworked (Min 12/1 um, vcmi from a buffer). These blocks were still changing, so the figures are a snapshot. The capacitance was read with vctl held at 0.64 V, which is wrong at ss_cold.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Capacitance on ainp (fF) | 14.12 | 14.92 | 22.28 | 13.70 |
| Attenuation after a zero sample | 0.9663 | 0.9652 | 0.9642 | 0.9643 |
| One-sample memory, channel 1 (%) | 1.42 | 1.50 | 1.38 | 1.42 |
| Gain at bin 29 against calibration, at ain | 0.9771 | 0.9742 | 0.9785 | 0.9812 |
| Gain at bin 29 against calibration, at vod | 0.9664 | 0.9760 | 0.9770 | 0.9848 |
| THD at ain (dB) | -65.9 | -63.8 | -62.7 | -62.5 |
| THD at vod (dB) | -45.2 | -65.9 | -49.0 | -50.8 |
| ain_creep_mv | -0.12 | -0.09 | -0.04 | 0.10 |
| vcmi shift while running (mV) | -0.006 | -0.006 | -0.004 | -0.005 |

With the larger Min, the gate current that flows while the amplifier settles passes through the amplify switch. At tt a 1.5 um switch left ainp still moving by 0.32 mV at the end of the phase and read -59 dB THD at ain, 2.5 um read -66 dB and 0.12 mV, and 4 um read -69 dB but added 2.2 fF to ainp. The 2.5 um switch is kept.

## Capacitance on the amplifier input

The capacitance a side on ainp at tt, every channel switch off, splits as follows. The sampler's share comes from benches/blocks/sampler_tb.sp, which puts both channels on an ideal 5 fF load.

| Part | First-cut core (fF) | Reworked core, tt (fF) | Reworked core, ss_cold (fF) |
|---|---|---|---|
| Two channels' amplify switches, junction and overlap | 2.3 | 2.3 | 2.6 |
| Two channels' wire loads, estimated | 2.0 | 2.0 | 2.0 |
| Top-level wire, estimated | 3.0 | 3.0 | 3.0 |
| Core, Min's gate and its 2 fF wire | 5.0 | 6.8 | 14.7 |
| Total | 12.3 | 14.1 | 22.3 |

The transmission-gate amplify switches of the old sampler (0.5 um NMOS, 2 um PMOS) put 2.5 fF on ainp, so the sampler's own devices are now within 0.2 fF of what they were. The memory budget of 1% (Cp at most 12 fF a side) is not met. Most of what remains is the estimated wire and Min's gate, which grows to about 13 fF at ss_cold with the 12/1 um device.

## Whole circuit

main at tt and thd at ss_cold were each run once on the working tree with this sampler and the top's new channel 2 wiring (`signoff sim signoff/wendel_gain.toml main --corner tt`, and the same for thd). The core, bias, clock generator and comparator were being reworked at the same time, so these figures belong to that moment of the tree.

| Figure | Value |
|---|---|
| main, tt: calibrated code, code_a, code_b | 13, 13, 13 |
| main, tt: gain, channel 1 and channel 2 | 2.0159, 2.0160 |
| main, tt: residue error over the staircase | 17.5 mV |
| main, tt: calibration done at | 1270.6 ns |
| thd, ss_cold: THD, harmonics 2 to 9 | -46.8 dB |
| thd, ss_cold: third harmonic | -46.9 dBc |
| thd, ss_cold: gain at bin 29, gain at the calibration level | 1.9433, 1.9996 |

Calibration completes with channel 2 sampling zero. In the thd record the gain at bin 29 is 2.8% below the level gain, where it was 7.3% below (1.79 against 1.93) with the transmission-gate sampler. The whole-circuit third harmonic at ss_cold stays near -47 dB although the sampler alone now reads -64 to -72 dB there, and the channel bench on the reworked core reads -49 dB at vod against -63 dB at ainp, so the remaining distortion arises after the amplifier input.

## Not run

Mismatch samples were not run, and the whole-circuit thd and settle benches were not run with this sampler.
