# Untrimmed gain and output offset over mismatch

The untrim bench gives each channel's gain at the reset code 16 from its +-200 mV pairs after a zero sample, and its output at zero input from the zero samples that follow a zero sample, without calibration. The sigma generator of the behavioural model (`make model-sigmas`) reads the samples below.

ngspice through `signoff sim`, 20 fixed-seed mismatch samples a corner, runs under build/records/untrim made by `make core-mismatch` (see mk/model.mk). Every block is simulated as its schematic except wg_core, which is extracted from its layout. Every sample is listed, failures too.

## Untrimmed gain

| Sample | ss, channel 1 | ss, channel 2 | ss_cold, channel 1 | ss_cold, channel 2 |
|---|---|---|---|---|
| 1 | 2.02267 | 2.02269 | 1.99003 | 1.99013 |
| 2 | 1.99085 | 1.99091 | 1.95482 | 1.95523 |
| 3 | 1.99656 | 1.99666 | 1.96886 | 1.96914 |
| 4 | 1.99340 | 1.99350 | 1.96287 | 1.96328 |
| 5 | 2.00217 | 2.00221 | 1.97726 | 1.97756 |
| 6 | 2.00299 | 2.00296 | 1.97958 | 1.97994 |
| 7 | 2.00665 | 2.00674 | 1.98224 | 1.98246 |
| 8 | 2.01012 | 2.01010 | 1.98494 | 1.98509 |
| 9 | 1.99235 | 1.99234 | 1.96004 | 1.96046 |
| 10 | 1.98876 | 1.98897 | 1.96050 | 1.96075 |
| 11 | 2.00130 | 2.00145 | 1.97762 | 1.97795 |
| 12 | 1.99961 | 1.99967 | 1.97715 | 1.97734 |
| 13 | 1.98861 | 1.98859 | 1.95621 | 1.95633 |
| 14 | 2.00787 | 2.00794 | 1.98380 | 1.98407 |
| 15 | 1.99803 | 1.99805 | 1.97268 | 1.97289 |
| 16 | 2.00100 | 2.00095 | 1.97620 | 1.97643 |
| 17 | 2.00186 | 2.00183 | 1.97821 | 1.97847 |
| 18 | 2.00938 | 2.00935 | 1.98416 | 1.98441 |
| 19 | 1.99354 | 1.99357 | 1.96806 | 1.96840 |
| 20 | 1.99006 | 1.98992 | 1.95908 | 1.95930 |

## Output offset at zero input, mV

| Sample | ss, channel 1 | ss, channel 2 | ss_cold, channel 1 | ss_cold, channel 2 |
|---|---|---|---|---|
| 1 | 1.540 | 1.864 | 1.316 | 1.600 |
| 2 | -3.520 | -3.298 | -4.312 | -4.096 |
| 3 | 3.448 | 4.447 | 3.134 | 4.084 |
| 4 | 2.509 | 2.547 | 2.552 | 2.581 |
| 5 | -4.083 | -3.820 | -5.651 | -5.428 |
| 6 | 8.459 | 8.608 | 10.362 | 10.532 |
| 7 | 1.761 | 1.056 | 2.810 | 2.153 |
| 8 | 6.249 | 6.095 | 7.327 | 7.192 |
| 9 | 1.331 | 1.664 | -0.884 | -0.571 |
| 10 | -7.658 | -7.632 | -6.851 | -6.843 |
| 11 | 14.249 | 14.364 | 15.122 | 15.245 |
| 12 | 1.999 | 2.279 | 1.001 | 1.252 |
| 13 | -9.547 | -8.987 | -9.337 | -8.803 |
| 14 | 6.924 | 6.709 | 7.260 | 7.064 |
| 15 | -9.486 | -10.083 | -11.479 | -12.039 |
| 16 | -16.368 | -16.095 | -17.034 | -16.770 |
| 17 | 12.370 | 11.948 | 13.104 | 12.720 |
| 18 | -16.444 | -16.139 | -17.597 | -17.320 |
| 19 | -5.579 | -5.314 | -6.072 | -5.822 |
| 20 | 1.309 | 1.314 | 2.343 | 2.351 |
