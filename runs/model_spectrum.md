# Model spectrum, 1024 interleaved points

The behavioural model of the residue amplifier takes its parameters from the block simulations of the model bench at each corner. This record calibrates it, then runs a coherent interleaved record of 1024 points of a 250 mV peak differential sine at bin 463, with the one-sample memory and the input-referred noise of the .noise estimate (fixed seed), and reads each output at the end of its amplify phase. The figures are the model's.

The settling model is fitted to the end of steps of at most 0.5 V, weighted towards their tails, so its slew rate is not that of a full-scale step. Where its slew rate and delay do not let a step of about 1 V settle within the phase, the record's distortion and gain at the bin are the settling model's and not the circuit's, and the thd bench on the transistors is the figure to use.

| Corner | Code | THD (dB) | SNDR (dB) | Interleaving image (dBc) | Gain at the bin |
|---|---|---|---|---|---|
| tt | 16 | -67.0 | 49.7 | -73.9 | 2.0038 |
| ss | 15 | -59.7 | 49.1 | -73.4 | 2.0063 |
| ss_cold | 13 | -42.2 | 40.9 | -59.3 | 2.0415 |
| ff | 17 | -66.0 | 50.2 | -75.0 | 1.9982 |
