# Model calibration yield over mismatch

The behavioural model of each corner is calibrated for 1000 fixed-seed draws of mismatch: a core gain factor, an output offset and a comparator offset, each Gaussian with the sigma of its block mismatch record (untrim gain at code 16, the core's output offset in the core DC record, the comparator offset record). Corners without a record of their own take the nearest one. A part fails when its calibrated gain is outside 2 +-1.5%, and the code error is the final code against the code whose gain is nearest 2 on the part's own curve. The figures are the model's.
The model carries no mismatch of the trim segments, the sampling capacitors or the settling, and no trim-code edge.

| Corner | Searches at 0 or 31 | Outside 2 +-1.5% | Lowest gain | Highest gain | Worst code error |
|---|---|---|---|---|---|
| tt | 3 | 0 | 1.9837 | 2.0072 | 2 |
| ss | 82 | 1 | 1.9691 | 2.0023 | 7 |
| ss_cold | 1 | 1 | 1.9698 | 2.0205 | 4 |
| ff | 0 | 0 | 1.9900 | 2.0131 | 1 |
