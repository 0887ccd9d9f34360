# Model calibration yield over mismatch

The behavioural model of each corner is calibrated for 1000 fixed-seed draws of mismatch: a core gain factor, an output offset and a comparator offset, each Gaussian. The sigmas are those of python/wgain/model_sigmas.json, which `make model-sigmas` generates from the mismatch records (untrimmed gain and output offset at zero input over the untrim bench's samples, the comparator offset record) and which names the corner that each corner without a record borrows from. A part fails when its calibrated gain is outside 2 +-1.5%, and the code error is the final code against the code whose gain is nearest 2 on the part's own curve. The figures are the model's.
The model carries no mismatch of the trim segments, the sampling capacitors or the settling. Its trim-code edge is one share of the output for every code change, fitted to the step deck's code edges.

| Corner | Gain sigma, % | Output offset sigma, mV | Comparator offset sigma, mV | Searches at 0 or 31 | Outside 2 +-1.5% | Lowest gain | Highest gain | Worst code error |
|---|---|---|---|---|---|---|---|---|
| tt | 0.53 | 9.00 | 3.50 | 16 | 0 | 1.9839 | 2.0112 | 2 |
| ss | 0.43 | 8.37 | 4.27 | 13 | 0 | 1.9867 | 2.0137 | 2 |
| ss_cold | 0.53 | 9.00 | 4.27 | 53 | 2 | 1.9660 | 2.0154 | 4 |
| ff | 0.53 | 9.00 | 4.27 | 69 | 0 | 1.9851 | 2.0184 | 3 |
