Written by `make plots` (doc/plots.py) from build/signoff/wendel_gain/spec/values.csv of the sign-off run of `.ci/run` on a clean clone of commit 3bee11d and the rows of signoff/wendel_gain.toml. Do not edit by hand. In every bench that holds it, wg_core is the netlist extracted from its layout and every other block is its schematic. A row at ff with vdd 1.62 V and 85 C is the crossing of that corner.

| Row | Limit | Unit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| Gain after trim at the calibration level, each channel, whole circuit with the extracted core | 1.97 to 2.03 | V/V | 2.001 to 2.002 | 2.001 | 2.008 to 2.009 | 2.005 |
| Settling error after a 1 V differential output step, 50 MHz phases | at most 8 | mV |  | 1.907 | 3.584 |  |
| Settling error after a 1 V differential output step, 100 MHz phases (stretch) | at most 8 | mV | 119.2 |  |  |  |
| THD, 250 mV peak differential input at bin 29 of a coherent 64-point interleaved record | at most -40 | dB | -76.29 | -80.57 | -58.73 | -72.82 |
| Gain at the reset trim code, each channel, 20 fixed-seed mismatch samples | 1.91 to 2.09 | V/V |  | 1.971 to 1.995 | 1.957 to 1.988 |  |
| Output common mode at the end of each amplify phase | 0.85 to 0.95 | V | 0.8999 to 0.9046 | 0.8979 to 0.9079 | 0.8938 to 0.9042 | 0.8936 to 0.9014 |
| Supply power of the whole circuit, calibrated and amplifying | at most 8 | mW | 2.952 |  |  |  |
| Worst residue error against -2 vid over a full-scale DC staircase, both channels, after calibration | at most 20 | mV | 0.7958 |  |  |  |
| Worst residue error against -2 vid over a full-scale DC staircase, both channels, after calibration | at most 20 | mV | 0.7958 | 2.629 | 2.236 | 2.431 |
| Phase margin of the local feedback loop, 500 fF load | at least 45 | deg | 79.12 | 84.17 | 86.99 | 74.81 |
| Phase margin of the common-mode feedback loop, 500 fF load | at least 45 | deg | 97.91 | 91.48 | 76.7 | 111.3 |
| Time from the end of the supply ramp until the output common mode stays within 0.9 V +-50 mV | at most 1000 | ns | 69.3 | 119.3 | 169.3 | 19.3 |
| Calibrated gain, model against transistors, in percentage points | at most 0.6 | pp | 0.06715 | 0.03708 | 0.2718 | 0.07793 |
| Failed checks of the self-checking calibration-logic bench | at most 0 |  | 0 |  |  |  |
| Checks made by the self-checking calibration-logic bench | at least 200 |  | 949 |  |  |  |
| Output bits unknown after reset in the Icarus reset test | at most 0 |  | 0 |  |  |  |
| Setup slack at the slow and fast corners after the stock OpenROAD flow | at least 0 | ns | 0.4495 |  |  |  |
| Hold slack at the slow and fast corners after the stock OpenROAD flow | at least 0 | ns | 0.1546 |  |  |  |
| Detailed-route violations after the stock OpenROAD flow | at most 0 |  | 0 |  |  |  |
| Gain change of each channel's +-200 mV pair between the start and the end of the main record | at most 0.2 | % | 0.01164 | 0.001269 | 0.008916 | 0.005154 |
| Gain change of channel 1's +-200 mV pair between the start and the end of the thd record | at most 0.2 | % | 0.002244 | 0.0003404 | 0.000346 | 0.001271 |
| Gain change of channel 1's +-200 mV pair between the start and the end of the settle record | at most 0.2 | % | 0.01056 | 0.007059 | 0.01769 | 0.002143 |
| One-sample memory: the same input held after an opposite and after a same-sign sample, 1 V step | at most 10 | mV | 0.9643 | 1.922 | 2.254 | 1.415 |
| Gain after trim at the calibration level, each channel, from +-200 mV each held on both channels for four samples a channel | 1.97 to 2.03 | V/V | 2.004 | 1.994 | 2.01 | 2.009 |
| Gain after trim at the calibration level, each channel, at typical | 1.97 to 2.03 | V/V | 2.001 to 2.002 |  |  |  |
| Output common mode at the first trial of search A less its value at the last +200 mV pair of channel 1 | -5 to 5 | mV | -2.635 | -6.146 | -6.215 | 1.788 |
| vcmi at the first trial of search A less its value at the last +200 mV pair of channel 1 | -5 to 5 | mV | 0.3597 | 0.9014 | 0.4209 | 0.09187 |
| Output common mode at the end of each amplify phase (1.62 V, 85 C) | 0.85 to 0.95 | V |  |  |  | 0.8804 to 0.8971 |
| Worst residue error against -2 vid over a full-scale DC staircase, both channels, after calibration (1.62 V, 85 C) | at most 20 | mV |  |  |  | 2.11 |
| Time from the end of the supply ramp until the output common mode stays within 0.9 V +-50 mV (1.62 V, 85 C) | at most 1000 | ns |  |  |  | 19.3 |
| Gain after trim at the calibration level, each channel, from +-200 mV each held on both channels for four samples a channel (1.62 V, 85 C) | 1.97 to 2.03 | V/V |  |  |  | 1.991 |
| THD, 250 mV peak differential input at bin 29 of a coherent 64-point interleaved record (1.62 V, 85 C) | at most -40 | dB |  |  |  | -52.22 |
| Output common mode at the first trial of search A less its value at the last +200 mV pair of channel 1 (1.62 V, 85 C) | -5 to 5 | mV |  |  |  | -6.025 |
| vcmi at the first trial of search A less its value at the last +200 mV pair of channel 1 (1.62 V, 85 C) | -5 to 5 | mV |  |  |  | 0.8279 |
| Peak of each channel's 1 V step beyond its held value, as a share of the step, 50 MHz phases | at most 2 | % | 3.571 | 1.327 | 0 | 10.28 |
| Gain of channel 1's +-200 mV pairs after a zero sample, calibrated with 100 MHz phases | 1.97 to 2.03 | V/V | 2.117 to 2.118 |  |  |  |
| Supply power of the whole circuit with 100 MHz phases, calibrated and amplifying | at most 8 | mW | 3.342 |  |  |  |
| Wrong decisions 1 mV either side of both compare levels | at most 0 |  | 0 | 0 | 0 | 0 |
| A third of the time from clkc to the next ph2 rise, less the worst resolve time | at least 0 | ns | 2.414 | 1.867 | 2.122 | 2.701 |
| Wrong decisions 1 mV either side of both compare levels, 100 MHz phases | at most 0 |  | 0 | 0 | 0 | 0 |
| A third of the time from clkc to the next ph2 rise, less the worst resolve time, 100 MHz phases | at least 0 | ns | 0.7248 | 0.2043 | 0.4072 | 1.026 |
| Core alone, code 0: a 1 V step's end of phase against the same phase held, 50 MHz phases | at most 4 | mV |  | 8.591 | 9.003 |  |
| Core alone, code 31: a 1 V step's end of phase against the same phase held, 50 MHz phases | at most 4 | mV |  | 0.8127 | 0.7597 |  |
