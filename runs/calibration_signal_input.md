# Calibration with -250 mV on the signal input

ngspice through `signoff sim`, runs under build/records/signal made by `make` (see mk/records.mk). Every block is simulated as its schematic except wg_core, which is extracted from its layout. Every run is listed, failures too. Gains are each channel's +-200 mV pairs after a zero sample, at the start and the end of the record.

| Run | Code A | Code B | Final code | Done, ns | Gains | Drift, % | Verdict |
|---|---|---|---|---|---|---|---|
| ff ff_calin_-0.25 | 15 | 15 | 15 | 1110.5 | 2.0131 2.0131 2.0131 2.0135 | 0.016 | met |
| ss ss_calin_-0.25 | 19 | 19 | 19 | 1110.7 | 1.9988 1.9988 1.9990 1.9996 | 0.032 | met |
| ss_cold ss_cold_calin_-0.25 | 14 | 14 | 14 | 1110.8 | 1.9988 1.9988 1.9990 1.9994 | 0.021 | met |
| tt tt_calin_-0.25 | 17 | 18 | 18 | 1110.6 | 1.9954 1.9954 1.9955 1.9962 | 0.038 | met |

4 of 4 runs met every bound.
