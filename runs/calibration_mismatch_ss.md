# Calibration over 20 mismatch samples at ss

ngspice through `signoff sim`, runs under build/records/mismatch_ss made by `make` (see mk/records.mk). Every block is simulated as its schematic except wg_core, which is extracted from its layout. Every run is listed, failures too. Gains are each channel's +-200 mV pairs after a zero sample, at the start and the end of the record.

| Run | Code A | Code B | Final code | Done, ns | Gains | Drift, % | Verdict |
|---|---|---|---|---|---|---|---|
| spec/main/ss | 15 | 15 | 15 | 1110.7 | 2.0049 2.0049 2.0050 2.0049 | 0.005 | met |
| spec/main/ss_sample_1 | 16 | 16 | 16 | 1110.7 | 2.0076 2.0077 2.0080 2.0083 | 0.016 | met |
| spec/main/ss_sample_2 | 26 | 8 | 17 | 1110.7 | 2.0038 2.0039 2.0039 2.0042 | 0.014 | met |
| spec/main/ss_sample_3 | 16 | 15 | 16 | 1110.7 | 2.0037 2.0038 2.0039 2.0042 | 0.014 | met |
| spec/main/ss_sample_4 | 29 | 2 | 16 | 1110.7 | 2.0016 2.0017 2.0016 2.0019 | 0.015 | met |
| spec/main/ss_sample_5 | 11 | 17 | 14 | 1110.7 | 2.0060 2.0061 2.0061 2.0061 | 0.002 | met |
| spec/main/ss_sample_6 | 13 | 18 | 16 | 1110.7 | 2.0046 2.0046 2.0047 2.0049 | 0.012 | met |
| spec/main/ss_sample_7 | 6 | 22 | 14 | 1110.7 | 2.0082 2.0082 2.0082 2.0082 | 0.003 | met |
| spec/main/ss_sample_8 | 20 | 13 | 17 | 1110.7 | 1.9996 1.9996 1.9997 2.0000 | 0.013 | met |
| spec/main/ss_sample_9 | 14 | 17 | 16 | 1110.7 | 2.0031 2.0032 2.0033 2.0036 | 0.015 | met |
| spec/main/ss_sample_10 | 9 | 21 | 15 | 1110.7 | 2.0120 2.0121 2.0120 2.0119 | 0.005 | met |
| spec/main/ss_sample_11 | 14 | 19 | 17 | 1110.7 | 2.0025 2.0026 2.0029 2.0031 | 0.009 | met |
| spec/main/ss_sample_12 | 17 | 13 | 15 | 1110.7 | 2.0078 2.0079 2.0078 2.0077 | 0.005 | met |
| spec/main/ss_sample_13 | 9 | 21 | 15 | 1110.7 | 2.0055 2.0055 2.0057 2.0056 | 0.005 | met |
| spec/main/ss_sample_14 | 11 | 17 | 14 | 1110.7 | 2.0061 2.0061 2.0061 2.0060 | 0.004 | met |
| spec/main/ss_sample_15 | 8 | 17 | 13 | 1110.7 | 1.9986 1.9986 1.9988 1.9990 | 0.012 | met |
| spec/main/ss_sample_16 | 21 | 15 | 18 | 1110.7 | 2.0063 2.0064 2.0063 2.0065 | 0.013 | met |
| spec/main/ss_sample_17 | 14 | 19 | 17 | 1110.7 | 2.0008 2.0008 2.0009 2.0010 | 0.005 | met |
| spec/main/ss_sample_18 | 10 | 15 | 13 | 1110.7 | 2.0056 2.0056 2.0058 2.0060 | 0.009 | met |
| spec/main/ss_sample_19 | 14 | 16 | 15 | 1110.7 | 2.0042 2.0042 2.0041 2.0040 | 0.005 | met |
| spec/main/ss_sample_20 | 14 | 12 | 13 | 1110.7 | 2.0037 2.0037 2.0040 2.0042 | 0.012 | met |
| spec/main/ss_temp_85_vdd_1.62 | 15 | 15 | 15 | 1110.7 | 2.0049 2.0049 2.0050 2.0049 | 0.005 | met |

22 of 22 runs met every bound.
