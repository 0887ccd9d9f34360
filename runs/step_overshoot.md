# Overshoot of the 1 V step

The settle bench's 1 V steps (channel 1 falling, channel 2 rising) peak beyond their held value and relax before the phase ends. The figure is the peak beyond the held value divided by the step (held value less the previous level), the larger of the two channels, in percent. Every run below is `signoff sim signoff/wendel_gain.toml settle --corner C --at fphase=50e6` in a copy of the project at the commit that added the overshoot figure to the settle bench (on e38491b), with only spice/wg_sampler.spice changed as the row says. Extracted wg_core, every other block as its schematic, ngspice 45, one thread, 50 MHz phases unless a row says 100 MHz. Runs of 23 December 2026, made while other runs shared the machine.

## Mechanism

A copy of the settle deck saved the amplifier inputs, S, D, both channels' top and bottom plates and the amplify switches' gates at ss and ff (50 MHz) and at tt (100 MHz). At ss the channel's top plates reach -229 mV of their final -238 mV within 1.5 ns of the ph2 edge, while ainp - ainn goes on to -277 mV and comes back over about 4 ns. ainp sits 32 mV below its top plate and ainn 9 mV above its own. S follows the gate only at the loop's speed, so Min's Vgs swings from 0.74 to 0.57 V on the falling side and to 0.85 V on the rising side. As the loop restores Vgs, the follower's gate charge flows back through the amplify switch (2.5 um lvt PMOS, a few kilohms), and that drop puts the gate past the top plate. The output follows at about twice the input.

A wider amplify switch removes the input's own excursion (ainp then tracks its top plate within a few millivolts at tt) but not all of the output's. The rest comes from the feedback divider: with about 122 fF of drawn wiring capacitance on each S node (build/extracted/wg_core.spice) beside the devices, RD times the capacitance on S is several times RF times CF (27 fF), so the closed-loop gain rises above 1 + RF/RD at a few hundred megahertz. The same sampler with the schematic core overshoots by half as much.

## Attempts

| Sampler | Corner | Overshoot, % | Memory, mV | Settling error, mV | Other |
|---|---|---|---|---|---|
| As built (2.5 um lvt amplify switch) | ss | 6.62 | 15.42 | 3.13 | |
| As built | ff | 15.46 | 17.10 | 0.52 | |
| 1. Amplify switch 6 um lvt, 2 fingers | ss | 3.32 | 20.01 | 4.21 | |
| 1. Amplify switch 10 um lvt, 4 fingers | ss | 1.41 | 24.51 | 2.84 | 100 MHz: 104.2 mV settling error, pairs 1.891 |
| 1. Amplify switch 10 um lvt, 4 fingers | tt | 4.78 | 25.65 | 2.01 | |
| 1. Amplify switch 10 um lvt, 4 fingers | ff | 9.41 | 28.93 | 2.76 | |
| 1. Amplify switch 20 um lvt, 8 fingers | ss | 1.17 | 32.48 | 3.71 | 100 MHz: 101.8 mV settling error, pairs 1.839 |
| 1. Amplify switch 20 um lvt, 8 fingers | ff | 7.34 | 39.37 | 3.39 | |
| 2. vcm switch 10/20 um (slower bottom-plate edge) | tt | 8.66 | 15.33 | 3.80 | |
| 2. vcm switch 10/20 um | ff | 15.52 | 16.68 | 0.42 | |
| 2. vcm switch 5/10 um | tt | 9.12 | 15.25 | 4.05 | |
| 2. vcm switch 5/10 um | ff | 15.94 | 16.61 | 0.30 | |
| 3. Boot capacitor grounded after the gate leaves it | tt | 8.45 | 15.86 | 3.73 | untrim at ss_cold, nominal: 1.9746 |
| 3. Boot capacitor grounded after the gate leaves it | ff | 15.37 | 17.09 | 0.54 | |
| 3 with the 10 um amplify switch | tt | 4.77 | 25.68 | 1.99 | |
| 3 with the 10 um amplify switch | ff | 9.38 | 28.92 | 2.76 | THD -74.6 dB (thd bench) |
| 3 with the 10 um amplify switch | ss_cold | | | | THD -57.6 dB (thd bench); untrim, nominal: 1.9323 |
| 3 with the 10 um amplify switch, schematic core | tt | 1.78 | 22.97 | 0.14 | |
| 3 with the 10 um amplify switch, schematic core | ff | 4.55 | 26.03 | 0.71 | |
| 4. Amplify switch 6/0.15 um regular PMOS, 2 fingers, with 3 | tt | 7.38 | 17.78 | 3.00 | untrim at ss_cold, nominal: 1.9693 |
| 4. Amplify switch 6/0.15 um regular PMOS, 2 fingers, with 3 | ss_cold | 1.17 | 16.77 | 4.05 | |
| 4. Amplify switch 6/0.15 um regular PMOS, 2 fingers, with 3 | ff | 30.93 | 17.68 | 0.40 | |

The core is the same in every attempt, so the core's offset sigma is that of runs/core_mismatch.md for each of them. Wherever THD is not given, the thd bench was not run on that attempt.

## Outcome

No attempt is taken. A wider lvt amplify switch cuts the overshoot where the input's own excursion dominates (ss) but not at tt and ff, and its channel, on while the sample is amplified, adds about 29 fF to the top-plate node at 10 um. That takes 2.2% off the gain at code 16 (untrim at ss_cold: 1.9323 against 1.9746), which would put the lowest of the 20 mismatch samples of runs/core_mismatch.md at about 1.912 against the specification's 1.91, and it raises the one-sample memory from 15 to 25 mV. The regular PMOS doubled the overshoot at ff. The slower bottom-plate edge changed nothing. The boot capacitor's sequencing removed a dip of the input and the bottom plate at the end of each track phase but left the step as it was, and on the sampler's own bench (`signoff sim signoff/wendel_gain.toml sampler_tb --corner C`) it moved the sampler's THD from -78.8 dB (as built, ss_cold) to -68.7 dB at ss_cold (-70.8 at tt, -75.4 at ff), or to -70.1 dB with the bottom grounded from a NOR of on and the complement of hold. The divider's part needs less capacitance on S in the drawn core, which was not attempted here.
