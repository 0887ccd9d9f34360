# Sampler alone on an ideal amplifier input

benches/blocks/sampler_tb.sp (bench sampler_tb) runs both wg_sampler channels with wg_clkgen and wg_bias, and loads the shared top-plate nodes with an ideal 5 fF a side in place of the amplifier, so its figures are the sampler's own. Channel 2 takes vcm on its calibration pins, as in the top. The signal switch is also measured alone: a separate bootstrapped gate tracks in ph1 from a 0.775 to 1.025 V stair into an output held 1 mV below its input, and Ron is that 1 mV over the current averaged over the last 2 ns of each track. You run it with:

```
signoff sim signoff/wendel_gain.toml sampler_tb --corner ss_cold --out build/sampler_tb_ss_cold
```

## Results

The runs are stb2_CORNER under build/h_clock, made on the present wg_clkgen, wg_sampler and wg_bias (the late phases rise four stages from the pin and fall two stages after the early phases). Schematic, ngspice 45, one thread. The timing figures are from the same runs, in runs/clock_path.md.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Signal switch Ron, 0.775 to 1.025 V (ohm) | 9.36 to 9.68 | 14.40 to 15.06 | 8.97 to 9.37 | 6.08 to 6.23 |
| Ron swing (ohm) | 0.32 | 0.65 | 0.40 | 0.15 |
| Capacitance of both channels on topp, with 2 fF of wire (fF) | 4.32 | 4.69 | 4.57 | 3.98 |
| Memory of the previous sample, 5 fF load (%) | 1.00 | 0.82 | 0.84 | 1.11 |
| Attenuation of one sample | 0.969 | 0.969 | 0.971 | 0.968 |
| Fundamental at topp - topn for 250 mV peak (mV) | 238.1 | 237.7 | 238.3 | 238.0 |
| THD, harmonics 2 to 9 (dB) | -68.8 | -80.7 | -78.8 | -78.3 |
| Interleaving image at bin 3 (dBc) | -52.3 | -53.1 | -57.5 | -54.0 |
| p1e and p2e lead on p1 and p2 (ps) | 106 / 118 | 152 / 169 | 144 / 155 | 69 / 80 |
| Top plate opens ahead of the signal switch (ps) | 134 | 189 | 192 | 93 |
| Amplify switches close after the signal switch opens (ps) | 441 | 406 | 401 | 453 |
| ph2 pin to the top-plate amplify switch on (ps) | 299 | 409 | 407 | 218 |
| vcmi while running (V) | 1.152 | 1.194 | 1.201 | 1.095 |
| Power of wg_bias, wg_clkgen and two samplers (uW) | 903 | 735 | 668 | 1089 |
| Elapsed time of the deck (s) | 60 | 35 | 44 | 87 |

The top plate still opens ahead of the signal switch at every corner, so the sample is taken by the top plate, but the lead is now 93 ps at ff against 248 ps with the former clock path. The amplify switches close 400 to 450 ps after the signal switch opens. The crossings were not run with this clock path.

## Results with the former clock path

These runs were made while wg_bias and wg_clkgen were being reworked (vcmi from a buffer, a new comparator clock in wg_clkgen), with the late phases rising and falling through the delayed copy. The crossings were run with `--corner ff --at temp=85 --at vdd=1.62` and `--corner ss --at temp=-40 --at vdd=1.98`.

| Figure | tt | ss_cold | ff | ff, 85 C, 1.62 V | ss, -40 C, 1.98 V |
|---|---|---|---|---|---|
| Signal switch Ron, 0.775 to 1.025 V (ohm) | 9.35 to 9.67 | 8.97 to 9.37 | 6.08 to 6.23 | 12.43 to 13.02 | 7.01 to 7.18 |
| Ron swing (ohm) | 0.32 | 0.40 | 0.15 | 0.59 | 0.17 |
| Capacitance of both channels on topp, with 2 fF of wire (fF) | 4.32 | 4.57 | 3.98 | 4.26 | 4.34 |
| Memory of the previous sample, 5 fF load (%) | 0.97 | 0.82 | 1.11 | 1.14 | 0.86 |
| Attenuation of one sample | 0.968 | 0.971 | 0.968 | 0.965 | 0.972 |
| Fundamental at topp - topn for 250 mV peak (mV) | 238.1 | 238.4 | 238.1 | 236.9 | 238.8 |
| THD, harmonics 2 to 9 (dB) | -69.4 | -72.4 | -69.8 | -69.0 | -63.9 |
| Interleaving image at bin 3 (dBc) | -52.3 | -47.8 | -55.6 | -50.0 | -49.6 |
| p1e and p2e lead on p1 and p2 (ps) | 329 / 344 | 450 / 462 | 223 / 234 | 350 / 367 | 292 / 304 |
| Top plate opens ahead of the signal switch (ps) | 358 | 499 | 248 | 377 | 329 |
| Amplify switches close after the signal switch opens (ps) | 515 | 544 | 523 | 525 | 512 |
| vcmi while running (V) | 1.152 | 1.201 | 1.095 | 1.045 | 1.257 |
| Power of wg_bias, wg_clkgen and two samplers (uW) | 912 | 676 | 1100 | 823 | 1019 |
| Elapsed time of the deck (s) | 32 | 32 | 53 | 36 | 37 |

At ss, -40 C and 1.62 V the sampler alone read -72.4 dB THD in these runs (-78.8 dB with the present clock path) against the -52 dB allocation of the sampling network, where the transmission gate read -47.1 dB (runs/sampler_ss_cold.md). Ron moves by less than 0.6 ohm over the input range at every corner and crossing, against 31.6 ohm before.

Every DC level comes out with the sign of -vid. The calibration samples of channel 1 read 0.967 to 0.972 of -vid, and channel 2's zero samples in calibration read 1.6 to 2.2 mV, which is the memory of channel 1's preceding +-200 mV sample and changes sign with pol.

With the former clock path the top plate opened 250 to 500 ps before the signal switch at every corner, so the boosted gate's turn-off charge did not enter the sample, and the amplify switches closed more than 500 ps after the signal switch opened.

## Interleaving image

The image at bin 3 (-48 to -56 dBc) is set by the clock generator, not by the sampler. In these runs the early phases lead their phases by different amounts (p2e leads by 11 to 17 ps more than p1e), which is a timing skew between the channels. At 45.3 MHz, 15 ps of skew gives an image of about 20 log10(pi f dt) = -53 dBc. With the first-cut wg_clkgen of commit af16d4f (5 ps apart) the channel bench read -73 to -108 dBc.

## Not run

Mismatch samples were not run. The Ron figure is that of one gate with an ideal input and output, and does not include the 200 ohm source.
