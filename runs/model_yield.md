# Model calibration yield over mismatch

The behavioural model of each corner is calibrated for 1000 fixed-seed draws of mismatch: a core gain factor, an output offset and a comparator offset, each Gaussian. The sigmas are those of python/wgain/model_sigmas.json, which `make model-sigmas` generates from the mismatch records (untrimmed gain and output offset at zero input over the untrim bench's samples, the comparator offset record) and which names the corner that each corner without a record borrows from. A part fails when its calibrated gain is outside 2 +-1.5%, and the code error is the final code against the code whose gain is nearest 2 on the part's own curve. The figures are the model's.
The model carries no mismatch of the trim segments, the sampling capacitors or the settling. Its trim-code edge is one share of the output for every code change, fitted to the step deck's code edges.

| Corner | Gain sigma, % | Output offset sigma, mV | Comparator offset sigma, mV | Searches at 0 or 31 | Outside 2 +-1.5% | Lowest gain | Highest gain | Worst code error |
|---|---|---|---|---|---|---|---|---|
| tt | 0.55 | 10.31 | 3.50 | 33 | 0 | 1.9830 | 2.0137 | 2 |
| ss | 0.43 | 8.80 | 4.27 | 25 | 0 | 1.9855 | 2.0144 | 2 |
| ss_cold | 0.55 | 10.31 | 4.27 | 84 | 13 | 1.9497 | 2.0171 | 5 |
| ff | 0.55 | 10.31 | 4.27 | 85 | 0 | 1.9860 | 2.0272 | 3 |
