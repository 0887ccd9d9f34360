# Model spectrum, 1024 interleaved points

The behavioural model of the residue amplifier takes its parameters from the block simulations of the model bench at each corner. This record calibrates it, then runs a coherent interleaved record of 1024 points of a 250 mV peak differential sine at bin 463, with the one-sample memory and the input-referred noise of the .noise estimate (fixed seed), and reads each output at the end of its amplify phase. The figures are the model's.

The settling model is fitted to the end of steps of at most 0.5 V, weighted towards their tails, so its slew rate is not that of a full-scale step. Where its slew rate and delay do not let a step of about 1 V settle within the phase, the record's distortion and gain at the bin are the settling model's and not the circuit's, and the thd bench on the transistors is the figure to use.

| Corner | Code | THD (dB) | SNDR (dB) | Interleaving image (dBc) | Gain at the bin |
|---|---|---|---|---|---|
| tt | 15 | -57.4 | 48.9 | -69.0 | 1.9733 |
| ss | 16 | -55.6 | 48.4 | -76.8 | 1.9767 |
| ss_cold | 11 | -60.9 | 49.9 | -66.2 | 1.9837 |
| ff | 17 | -54.4 | 48.6 | -68.3 | 1.9704 |
