# Calibration with -250 mV on the signal input

ngspice through `signoff sim`, runs under build/records/signal made by `make` (see mk/records.mk). Every block is simulated as its schematic except wg_core, which is extracted from its layout. Every run is listed, failures too. Gains are each channel's +-200 mV pairs after a zero sample, at the start and the end of the record.

| Run | Code A | Code B | Final code | Done, ns | Gains | Drift, % | Verdict |
|---|---|---|---|---|---|---|---|
| ff ff_calin_-0.25 | 17 | 17 | 17 | 1110.5 | 2.0046 2.0046 2.0046 2.0047 | 0.006 | met |
| ff ff_calin_-0.25_temp_85_vdd_1.62 | 14 | 14 | 14 | 1110.6 | 1.9909 1.9909 1.9909 1.9907 | 0.007 | met |
| ss ss_calin_-0.25 | 14 | 14 | 14 | 1110.7 | 2.0011 2.0012 2.0012 2.0012 | 0.001 | met |
| ss ss_calin_-0.25_temp_85_vdd_1.62 | 14 | 14 | 14 | 1110.7 | 2.0011 2.0012 2.0012 2.0012 | 0.001 | met |
| ss_cold ss_cold_calin_-0.25 | 12 | 12 | 12 | 1110.8 | 2.0083 2.0083 2.0084 2.0086 | 0.012 | met |
| ss_cold ss_cold_calin_-0.25_temp_85_vdd_1.62 | 14 | 14 | 14 | 1110.7 | 2.0011 2.0012 2.0012 2.0012 | 0.001 | met |
| tt tt_calin_-0.25 | 15 | 15 | 15 | 1110.6 | 2.0099 2.0099 2.0100 2.0099 | 0.002 | met |
| tt tt_calin_-0.25_temp_85_vdd_1.62 | 15 | 15 | 15 | 1110.6 | 2.0025 2.0025 2.0024 2.0023 | 0.005 | met |

8 of 8 runs met every bound.
