Written by `make plots` (doc/plots.py) from build/signoff/wendel_gain/spec/values.csv of the sign-off run of `.ci/run` on a clean clone of commit d373312 and the rows of signoff/wendel_gain.toml. Do not edit by hand. In every bench that holds it, wg_core is the netlist extracted from its layout and every other block is its schematic. A row at ff with vdd 1.62 V and 85 C is the crossing of that corner.

| Row | Limit | Unit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| Gain after trim at the calibration level, each channel, whole circuit with the extracted core | 1.97 to 2.03 | V/V | 2.015 | 2.005 | 2.012 to 2.013 | 2.001 to 2.002 |
| Settling error after a 1 V differential output step, 50 MHz phases | at most 8 | mV |  | 3.126 | 2.516 |  |
| Settling error after a 1 V differential output step, 100 MHz phases (stretch) | at most 8 | mV | 150.8 |  |  |  |
| THD, 250 mV peak differential input at bin 29 of a coherent 64-point interleaved record | at most -40 | dB | -70.94 | -55.88 | -54.64 | -70.78 |
| Gain at the reset trim code, each channel, 20 fixed-seed mismatch samples | 1.91 to 2.09 | V/V |  | 1.989 to 2.023 | 1.955 to 1.99 |  |
| Output common mode at the end of each amplify phase | 0.85 to 0.95 | V | 0.8928 to 0.9005 | 0.8889 to 0.9061 | 0.8934 to 0.9041 | 0.8839 to 0.8956 |
| Supply power of the whole circuit, calibrated and amplifying | at most 8 | mW | 2.98 |  |  |  |
| Worst residue error against -2 vid over a full-scale DC staircase, both channels, after calibration | at most 20 | mV | 13.45 |  |  |  |
| Worst residue error against -2 vid over a full-scale DC staircase, both channels, after calibration | at most 20 | mV | 13.45 | 7.22 | 10.49 | 9.667 |
| Phase margin of the local feedback loop, 500 fF load | at least 45 | deg | 77.33 | 82.7 | 85.51 | 72.56 |
| Phase margin of the common-mode feedback loop, 500 fF load | at least 45 | deg | 108.5 | 100.5 | 81.25 | 125.6 |
| Time from the end of the supply ramp until the output common mode stays within 0.9 V +-50 mV | at most 1000 | ns | 69.3 | 119.3 | 169.3 | 19.3 |
| Calibrated gain, model against transistors, in percentage points | at most 0.6 | pp | 0.4834 | 0.3357 | 0.1427 | 0.08404 |
| Failed checks of the self-checking calibration-logic bench | at most 0 |  | 0 |  |  |  |
| Checks made by the self-checking calibration-logic bench | at least 200 |  | 949 |  |  |  |
| Output bits unknown after reset in the Icarus reset test | at most 0 |  | 0 |  |  |  |
| Setup slack at the slow and fast corners after the stock OpenROAD flow | at least 0 | ns | 0.4495 |  |  |  |
| Hold slack at the slow and fast corners after the stock OpenROAD flow | at least 0 | ns | 0.1546 |  |  |  |
| Detailed-route violations after the stock OpenROAD flow | at most 0 |  | 0 |  |  |  |
| Gain change of each channel's +-200 mV pair between the start and the end of the main record | at most 0.2 | % | 0.01407 | 0.001779 | 0.02243 | 0.02126 |
| Gain change of channel 1's +-200 mV pair between the start and the end of the thd record | at most 0.2 | % | 9.023e-05 | 0.002237 | 0.0006147 | 0.001986 |
| Gain change of channel 1's +-200 mV pair between the start and the end of the settle record | at most 0.2 | % | 0.006999 | 0.002934 | 0.003436 | 0.002301 |
| One-sample memory: the same input held after an opposite and after a same-sign sample, 1 V step | at most 10 | mV | 15.85 | 15.42 | 15.42 | 17.1 |
| Output common mode at the first trial of search A less its value at the last +200 mV pair of channel 1 | -5 to 5 | mV | -3.7 | -6.839 | -5.683 | 1.901 |
| vcmi at the first trial of search A less its value at the last +200 mV pair of channel 1 | -5 to 5 | mV | 0.3806 | 0.9334 | 0.4355 | 0.09202 |
| Output common mode at the end of each amplify phase (1.62 V, 85 C) | 0.85 to 0.95 | V |  |  |  | 0.8386 to 0.8951 |
| Worst residue error against -2 vid over a full-scale DC staircase, both channels, after calibration (1.62 V, 85 C) | at most 20 | mV |  |  |  | 21.37 |
| Time from the end of the supply ramp until the output common mode stays within 0.9 V +-50 mV (1.62 V, 85 C) | at most 1000 | ns |  |  |  | 1309 |
| Output common mode at the first trial of search A less its value at the last +200 mV pair of channel 1 (1.62 V, 85 C) | -5 to 5 | mV |  |  |  | -7.517 |
| vcmi at the first trial of search A less its value at the last +200 mV pair of channel 1 (1.62 V, 85 C) | -5 to 5 | mV |  |  |  | 0.8582 |
| Peak of each channel's 1 V step beyond its held value, as a share of the step, 50 MHz phases | at most 2 | % | 8.496 | 6.616 | 0.736 | 15.46 |
| Gain of channel 1's +-200 mV pairs after a zero sample, calibrated with 100 MHz phases | 1.97 to 2.03 | V/V | 2.185 to 2.186 |  |  |  |
| Supply power of the whole circuit with 100 MHz phases, calibrated and amplifying | at most 8 | mW | 3.366 |  |  |  |
| Wrong decisions 1 mV either side of both compare levels | at most 0 |  | 0 | 0 | 0 | 0 |
| A third of the time from clkc to the next ph2 rise, less the worst resolve time | at least 0 | ns | 2.414 | 1.867 | 2.122 | 2.701 |
| Wrong decisions 1 mV either side of both compare levels, 100 MHz phases | at most 0 |  | 0 | 0 | 0 | 0 |
| A third of the time from clkc to the next ph2 rise, less the worst resolve time, 100 MHz phases | at least 0 | ns | 0.7248 | 0.2043 | 0.4072 | 1.026 |
| Core alone, code 0: a 1 V step's end of phase against the same phase held, 50 MHz phases | at most 4 | mV |  | 1.745 | 5.99 |  |
| Core alone, code 31: a 1 V step's end of phase against the same phase held, 50 MHz phases | at most 4 | mV |  | 2.776 | 0.7031 |  |
