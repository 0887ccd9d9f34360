# Untrimmed gain and output offset over mismatch

The untrim bench gives each channel's gain at the reset code 16 from its +-200 mV pairs after a zero sample, and its output at zero input from the zero samples that follow a zero sample, without calibration. The sigma generator of the behavioural model (`make model-sigmas`) reads the samples below.

ngspice through `signoff sim`, 20 fixed-seed mismatch samples a corner, runs under build/records/untrim made by `make core-mismatch` (see mk/model.mk). Every block is simulated as its schematic except wg_core, which is extracted from its layout. Every sample is listed, failures too.

## Untrimmed gain

| Sample | ss, channel 1 | ss, channel 2 | ss_cold, channel 1 | ss_cold, channel 2 |
|---|---|---|---|---|
| 1 | 2.02340 | 2.02336 | 1.98976 | 1.98991 |
| 2 | 1.99084 | 1.99082 | 1.95425 | 1.95467 |
| 3 | 1.99662 | 1.99670 | 1.96850 | 1.96881 |
| 4 | 1.99343 | 1.99351 | 1.96245 | 1.96286 |
| 5 | 2.00239 | 2.00237 | 1.97699 | 1.97732 |
| 6 | 2.00327 | 2.00319 | 1.97930 | 1.97970 |
| 7 | 2.00705 | 2.00709 | 1.98204 | 1.98230 |
| 8 | 2.01054 | 2.01048 | 1.98471 | 1.98488 |
| 9 | 1.99227 | 1.99226 | 1.95955 | 1.96001 |
| 10 | 1.98868 | 1.98888 | 1.96006 | 1.96029 |
| 11 | 2.00146 | 2.00159 | 1.97733 | 1.97769 |
| 12 | 1.99966 | 1.99971 | 1.97686 | 1.97707 |
| 13 | 1.98850 | 1.98850 | 1.95571 | 1.95584 |
| 14 | 2.00816 | 2.00819 | 1.98360 | 1.98386 |
| 15 | 1.99813 | 1.99812 | 1.97236 | 1.97260 |
| 16 | 2.00121 | 2.00114 | 1.97594 | 1.97619 |
| 17 | 2.00210 | 2.00205 | 1.97797 | 1.97826 |
| 18 | 2.00963 | 2.00955 | 1.98387 | 1.98414 |
| 19 | 1.99349 | 1.99351 | 1.96765 | 1.96804 |
| 20 | 1.99009 | 1.98994 | 1.95865 | 1.95888 |

## Output offset at zero input, mV

| Sample | ss, channel 1 | ss, channel 2 | ss_cold, channel 1 | ss_cold, channel 2 |
|---|---|---|---|---|
| 1 | 1.514 | 1.834 | 1.294 | 1.580 |
| 2 | -3.514 | -3.288 | -4.306 | -4.089 |
| 3 | 3.441 | 4.439 | 3.127 | 4.079 |
| 4 | 2.531 | 2.571 | 2.567 | 2.595 |
| 5 | -4.129 | -3.872 | -5.697 | -5.468 |
| 6 | 8.480 | 8.629 | 10.404 | 10.571 |
| 7 | 1.760 | 1.056 | 2.813 | 2.156 |
| 8 | 6.276 | 6.124 | 7.362 | 7.225 |
| 9 | 1.348 | 1.684 | -0.874 | -0.560 |
| 10 | -7.648 | -7.617 | -6.820 | -6.814 |
| 11 | 14.241 | 14.354 | 15.119 | 15.242 |
| 12 | 1.947 | 2.221 | 0.938 | 1.196 |
| 13 | -9.581 | -9.024 | -9.373 | -8.833 |
| 14 | 6.947 | 6.734 | 7.282 | 7.084 |
| 15 | -9.517 | -10.118 | -11.552 | -12.105 |
| 16 | -16.381 | -16.089 | -17.043 | -16.796 |
| 17 | 12.385 | 11.963 | 13.144 | 12.757 |
| 18 | -16.464 | -16.160 | -17.652 | -17.371 |
| 19 | -5.593 | -5.330 | -6.099 | -5.846 |
| 20 | 1.367 | 1.379 | 2.414 | 2.414 |
