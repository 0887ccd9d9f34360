# Untrimmed gain and output offset over mismatch

The untrim bench gives each channel's gain at the reset code 16 from its +-200 mV pairs after a zero sample, and its output at zero input from the zero samples that follow a zero sample, without calibration. The sigma generator of the behavioural model (`make model-sigmas`) reads the samples below.

ngspice through `signoff sim`, 20 fixed-seed mismatch samples a corner, runs under build/records/untrim made by `make core-mismatch` (see mk/model.mk). Every block is simulated as its schematic except wg_core, which is extracted from its layout. Every sample is listed, failures too.

## Untrimmed gain

| Sample | ss, channel 1 | ss, channel 2 | ss_cold, channel 1 | ss_cold, channel 2 |
|---|---|---|---|---|
| 1 | 2.02007 | 2.01977 | 1.98591 | 1.98615 |
| 2 | 1.98735 | 1.98745 | 1.94696 | 1.94752 |
| 3 | 1.99539 | 1.99523 | 1.96559 | 1.96581 |
| 4 | 1.99929 | 1.99939 | 1.96792 | 1.96845 |
| 5 | 2.00037 | 2.00038 | 1.97433 | 1.97463 |
| 6 | 2.00457 | 2.00450 | 1.97877 | 1.97912 |
| 7 | 2.01178 | 2.01178 | 1.98431 | 1.98445 |
| 8 | 2.01243 | 2.01242 | 1.98472 | 1.98497 |
| 9 | 1.98450 | 1.98442 | 1.95009 | 1.95041 |
| 10 | 1.99421 | 1.99440 | 1.96423 | 1.96458 |
| 11 | 2.00273 | 2.00272 | 1.97649 | 1.97684 |
| 12 | 1.99925 | 1.99932 | 1.97416 | 1.97434 |
| 13 | 1.99010 | 1.99008 | 1.95797 | 1.95830 |
| 14 | 2.00447 | 2.00452 | 1.97919 | 1.97940 |
| 15 | 1.99521 | 1.99527 | 1.96797 | 1.96829 |
| 16 | 2.00225 | 2.00226 | 1.97574 | 1.97603 |
| 17 | 2.00263 | 2.00262 | 1.97613 | 1.97640 |
| 18 | 2.00525 | 2.00522 | 1.97894 | 1.97927 |
| 19 | 1.99199 | 1.99185 | 1.96511 | 1.96519 |
| 20 | 1.99634 | 1.99620 | 1.96218 | 1.96240 |

## Output offset at zero input, mV

| Sample | ss, channel 1 | ss, channel 2 | ss_cold, channel 1 | ss_cold, channel 2 |
|---|---|---|---|---|
| 1 | -7.029 | -7.182 | -11.071 | -11.212 |
| 2 | 0.588 | 0.928 | -0.313 | 0.006 |
| 3 | 7.493 | 8.414 | 10.807 | 11.666 |
| 4 | -8.310 | -7.765 | -6.665 | -6.185 |
| 5 | 10.338 | 10.650 | 13.935 | 14.222 |
| 6 | -2.319 | -1.489 | -2.499 | -1.705 |
| 7 | 2.318 | 1.997 | 3.633 | 3.326 |
| 8 | 3.572 | 3.796 | 4.106 | 4.330 |
| 9 | -2.381 | -2.501 | -2.572 | -2.714 |
| 10 | -18.466 | -18.644 | -20.556 | -20.711 |
| 11 | 2.005 | 1.989 | 3.355 | 3.353 |
| 12 | -4.114 | -4.512 | -7.004 | -7.410 |
| 13 | -9.590 | -9.036 | -10.341 | -9.812 |
| 14 | 17.513 | 17.336 | 19.301 | 19.106 |
| 15 | 2.024 | 2.037 | 3.604 | 3.624 |
| 16 | -5.795 | -5.563 | -6.266 | -6.105 |
| 17 | 9.485 | 9.319 | 10.697 | 10.516 |
| 18 | -2.368 | -2.097 | -0.829 | -0.575 |
| 19 | -4.594 | -4.656 | -5.666 | -5.756 |
| 20 | 17.106 | 16.839 | 20.097 | 19.824 |
