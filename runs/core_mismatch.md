# Untrimmed gain and output offset over mismatch

The untrim bench gives each channel's gain at the reset code 16 from its +-200 mV pairs after a zero sample, and its output at zero input from the zero samples that follow a zero sample, without calibration. The sigma generator of the behavioural model (`make model-sigmas`) reads the samples below.

ngspice through `signoff sim`, 20 fixed-seed mismatch samples a corner, runs under build/records/untrim made by `make core-mismatch` (see mk/model.mk). Every block is simulated as its schematic except wg_core, which is extracted from its layout. Every sample is listed, failures too.

## Untrimmed gain

| Sample | ss, channel 1 | ss, channel 2 | ss_cold, channel 1 | ss_cold, channel 2 |
|---|---|---|---|---|
| 1 | 1.98442 | 1.98440 | 1.97679 | 1.97702 |
| 2 | 1.98231 | 1.98241 | 1.97063 | 1.97095 |
| 3 | 1.98756 | 1.98761 | 1.98222 | 1.98239 |
| 4 | 1.98158 | 1.98178 | 1.97510 | 1.97547 |
| 5 | 1.97242 | 1.97262 | 1.95685 | 1.95723 |
| 6 | 1.99442 | 1.99451 | 1.98763 | 1.98795 |
| 7 | 1.98382 | 1.98397 | 1.97744 | 1.97755 |
| 8 | 1.98352 | 1.98357 | 1.97481 | 1.97513 |
| 9 | 1.98112 | 1.98123 | 1.97457 | 1.97502 |
| 10 | 1.99120 | 1.99130 | 1.98321 | 1.98352 |
| 11 | 1.98139 | 1.98161 | 1.97581 | 1.97611 |
| 12 | 1.98435 | 1.98435 | 1.97891 | 1.97897 |
| 13 | 1.98850 | 1.98858 | 1.98364 | 1.98393 |
| 14 | 1.98971 | 1.98968 | 1.98278 | 1.98295 |
| 15 | 1.97058 | 1.97063 | 1.95919 | 1.95954 |
| 16 | 1.99380 | 1.99406 | 1.98678 | 1.98715 |
| 17 | 1.98906 | 1.98918 | 1.98272 | 1.98295 |
| 18 | 1.98068 | 1.98066 | 1.97188 | 1.97222 |
| 19 | 1.98804 | 1.98828 | 1.98351 | 1.98381 |
| 20 | 1.97874 | 1.97877 | 1.97090 | 1.97115 |

## Output offset at zero input, mV

| Sample | ss, channel 1 | ss, channel 2 | ss_cold, channel 1 | ss_cold, channel 2 |
|---|---|---|---|---|
| 1 | -4.401 | -4.241 | -3.521 | -3.379 |
| 2 | -7.545 | -7.861 | -7.247 | -7.598 |
| 3 | -0.382 | -0.726 | -0.032 | -0.384 |
| 4 | -11.450 | -11.484 | -12.716 | -12.782 |
| 5 | 6.769 | 6.609 | 6.350 | 6.195 |
| 6 | -2.399 | -2.425 | -1.413 | -1.405 |
| 7 | 9.859 | 9.679 | 8.746 | 8.590 |
| 8 | -0.275 | 0.710 | 3.050 | 4.008 |
| 9 | -4.310 | -4.199 | -6.546 | -6.423 |
| 10 | 1.423 | 2.006 | 2.250 | 2.797 |
| 11 | 1.882 | 1.755 | 1.426 | 1.284 |
| 12 | -3.640 | -3.501 | -5.657 | -5.500 |
| 13 | 5.382 | 5.584 | 6.763 | 6.972 |
| 14 | 2.098 | 2.073 | 2.541 | 2.513 |
| 15 | -3.664 | -3.546 | -5.552 | -5.403 |
| 16 | -0.176 | 0.190 | -0.280 | 0.025 |
| 17 | -1.957 | -2.218 | -2.345 | -2.596 |
| 18 | 1.225 | 2.072 | 1.012 | 1.828 |
| 19 | 2.402 | 2.596 | 1.562 | 1.734 |
| 20 | 7.026 | 6.972 | 7.879 | 7.812 |
