# Calibration over 20 mismatch samples at ss

ngspice through `signoff sim`, runs under build/records/mismatch_ss made by `make` (see mk/records.mk). Every block is simulated as its schematic except wg_core, which is extracted from its layout. Every run is listed, failures too. Gains are each channel's +-200 mV pairs after a zero sample, at the start and the end of the record.

| Run | Code A | Code B | Final code | Done, ns | Gains | Drift, % | Verdict |
|---|---|---|---|---|---|---|---|
| spec/main/ss | 15 | 15 | 15 | 1110.7 | 2.0047 2.0047 2.0048 2.0048 | 0.002 | met |
| spec/main/ss_sample_1 | 16 | 16 | 16 | 1110.7 | 2.0072 2.0072 2.0075 2.0079 | 0.019 | met |
| spec/main/ss_sample_2 | 25 | 8 | 17 | 1110.7 | 2.0031 2.0032 2.0032 2.0035 | 0.017 | met |
| spec/main/ss_sample_3 | 16 | 15 | 16 | 1110.7 | 2.0034 2.0035 2.0036 2.0039 | 0.017 | met |
| spec/main/ss_sample_4 | 28 | 2 | 15 | 1110.7 | 2.0102 2.0102 2.0100 2.0101 | 0.003 | met |
| spec/main/ss_sample_5 | 11 | 17 | 14 | 1110.7 | 2.0061 2.0061 2.0061 2.0062 | 0.004 | met |
| spec/main/ss_sample_6 | 13 | 18 | 16 | 1110.7 | 2.0041 2.0041 2.0041 2.0044 | 0.015 | met |
| spec/main/ss_sample_7 | 6 | 22 | 14 | 1110.7 | 2.0081 2.0081 2.0081 2.0081 | 0.001 | met |
| spec/main/ss_sample_8 | 20 | 13 | 17 | 1110.7 | 1.9988 1.9989 1.9990 1.9993 | 0.016 | met |
| spec/main/ss_sample_9 | 14 | 17 | 16 | 1110.7 | 2.0028 2.0029 2.0030 2.0034 | 0.018 | met |
| spec/main/ss_sample_10 | 9 | 21 | 15 | 1110.7 | 2.0115 2.0115 2.0115 2.0114 | 0.002 | met |
| spec/main/ss_sample_11 | 14 | 19 | 17 | 1110.7 | 2.0019 2.0019 2.0022 2.0025 | 0.011 | met |
| spec/main/ss_sample_12 | 17 | 13 | 15 | 1110.7 | 2.0077 2.0077 2.0076 2.0075 | 0.002 | met |
| spec/main/ss_sample_13 | 9 | 21 | 15 | 1110.7 | 2.0052 2.0052 2.0054 2.0054 | 0.001 | met |
| spec/main/ss_sample_14 | 11 | 17 | 14 | 1110.7 | 2.0063 2.0063 2.0062 2.0063 | 0.001 | met |
| spec/main/ss_sample_15 | 8 | 17 | 13 | 1110.7 | 1.9990 1.9990 1.9992 1.9995 | 0.016 | met |
| spec/main/ss_sample_16 | 21 | 15 | 18 | 1110.7 | 2.0055 2.0056 2.0055 2.0058 | 0.015 | met |
| spec/main/ss_sample_17 | 14 | 19 | 17 | 1110.7 | 2.0002 2.0002 2.0003 2.0005 | 0.009 | met |
| spec/main/ss_sample_18 | 11 | 15 | 13 | 1110.7 | 2.0059 2.0059 2.0060 2.0063 | 0.013 | met |
| spec/main/ss_sample_19 | 14 | 16 | 15 | 1110.7 | 2.0042 2.0042 2.0041 2.0041 | 0.002 | met |
| spec/main/ss_sample_20 | 14 | 12 | 13 | 1110.7 | 2.0040 2.0040 2.0042 2.0045 | 0.015 | met |
| spec/main/ss_temp_85_vdd_1.62 | 15 | 15 | 15 | 1110.7 | 2.0047 2.0047 2.0048 2.0048 | 0.002 | met |

22 of 22 runs met every bound.
