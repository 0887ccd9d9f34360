# Comparator offset over mismatch (tt)

The polarity swap cancels the comparator's offset in the final code to first order, but each search is pushed by it towards one end of the trim range. This record gives the offset at the residue (the threshold shift common to both polarities) over 10 fixed-seed mismatch samples at tt, 1.8 V and 27 C.

## Run

The deck was a scratch copy of benches/blocks/comparator_cm.sp, cut to a residue common mode of 0.9 V, with a bracket of 20 mV either side of each compare level and 11 bisection steps (20 uV). It was run through a scratch copy of the configuration under build/, so that signoff wrote each sample's deck with the kit's mismatch switched on and seeds 1 to 10 (samples 9 and 10 were copies of sample 8's deck with the seed changed), and each sample was then run alone with ngspice-45 on one thread. Neither copy is kept in the project. Each sample took about 35 s.

The offset is (threshold in polarity 1 + threshold in polarity 0) / 2, and the magnitude is half their difference.

## Results

The preamplifier's input pair was compared as nfet_01v8 and as nfet_01v8_lvt, at 4/2 um, two fingers a side, on otherwise identical netlists. The lvt pair is the one in spice/wg_comparator.spice (sha256 ccfc9391f2ff..., whose comments were edited after the runs).

| Seed | Offset, nfet_01v8 pair (mV) | Offset, nfet_01v8_lvt pair (mV) |
|---|---|---|
| 1 | +4.00 | +5.03 |
| 2 | +6.78 | +8.69 |
| 3 | +1.55 | -2.82 |
| 4 | -1.62 | +2.47 |
| 5 | -6.80 | -2.27 |
| 6 | +2.52 | -0.01 |
| 7 | -0.06 | -0.62 |
| 8 | +6.88 | +1.06 |
| 9 | -0.12 | +2.56 |
| 10 | +9.14 | -1.71 |
| Mean | +2.23 | +1.24 |
| Sigma | 4.72 | 3.58 |

Every bracket held a decision change, and the magnitude stayed within 0.01 mV of 400 mV in every sample.

With the lvt pair the offset sigma is about 3.6 mV at the residue, so 3 sigma is about 11 mV, or about 7 codes of 1.56 mV at 400 mV. That is more than the 4 codes that a search can spare once the untrimmed gain (8 codes) and the amplifier's output offset (4 codes) are taken from codes 1 to 30. The front end attenuates the latch-side signal to about half (in_p - in_n is 0.45 to 0.8 times the compare level minus the residue), which doubles the offset of the preamplifier and the latch referred to the residue. An auto-zeroed preamplifier, or a larger front end with a larger input pair, is needed to bring the offset within that budget.

## Not run

Ten samples give sigma to about 25%. The offset was not run at the other corners, and the contributions of the preamplifier pair, its loads and the latch were not separated.

The comparator has since gained an output offset storage, and its offset over mismatch is in the record of the comparator offset with output offset storage.
