# Model calibration yield over mismatch

The behavioural model of each corner is calibrated for 1000 fixed-seed draws of mismatch: a core gain factor, an output offset and a comparator offset, each Gaussian. The sigmas are those of python/wgain/model_sigmas.json, which `make model-sigmas` generates from the mismatch records (untrimmed gain and output offset at zero input over the untrim bench's samples, the comparator offset record) and which names the corner that each corner without a record borrows from. A part fails when its calibrated gain is outside 2 +-1.5%, and the code error is the final code against the code whose gain is nearest 2 on the part's own curve. The figures are the model's.
The model carries no mismatch of the trim segments, the sampling capacitors or the settling. Its trim-code edge is one share of the output for every code change, fitted to the step deck's code edges.

| Corner | Gain sigma, % | Output offset sigma, mV | Comparator offset sigma, mV | Searches at 0 or 31 | Outside 2 +-1.5% | Lowest gain | Highest gain | Worst code error |
|---|---|---|---|---|---|---|---|---|
| tt | 0.41 | 5.53 | 3.50 | 0 | 0 | 1.9892 | 2.0087 | 1 |
| ss | 0.31 | 5.08 | 4.27 | 0 | 0 | 1.9828 | 2.0137 | 1 |
| ss_cold | 0.41 | 5.53 | 4.27 | 1 | 0 | 1.9871 | 2.0170 | 2 |
| ff | 0.41 | 5.53 | 4.27 | 5 | 0 | 1.9861 | 2.0089 | 2 |
