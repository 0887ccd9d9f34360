# Calibration over 20 mismatch samples at ss

ngspice through `signoff sim`, runs under build/records/mismatch_ss made by `make` (see mk/records.mk). Every block is simulated as its schematic except wg_core, which is extracted from its layout. Every run is listed, failures too. Gains are each channel's +-200 mV pairs after a zero sample, at the start and the end of the record.

| Run | Code A | Code B | Final code | Done, ns | Gains | Drift, % | Verdict |
|---|---|---|---|---|---|---|---|
| spec/main/ss | 14 | 14 | 14 | 1110.7 | 2.0011 2.0012 2.0012 2.0012 | 0.001 | met |
| spec/main/ss_sample_1 | 18 | 9 | 14 | 1110.7 | 1.9972 1.9972 1.9972 1.9971 | 0.002 | met |
| spec/main/ss_sample_2 | 20 | 7 | 14 | 1110.7 | 2.0010 2.0010 2.0011 2.0010 | 0.003 | met |
| spec/main/ss_sample_3 | 21 | 4 | 13 | 1110.7 | 2.0030 2.0031 2.0031 2.0032 | 0.006 | met |
| spec/main/ss_sample_4 | 17 | 14 | 16 | 1110.7 | 1.9925 1.9926 1.9928 1.9931 | 0.015 | met |
| spec/main/ss_sample_5 | 7 | 19 | 13 | 1110.7 | 2.0059 2.0060 2.0062 2.0064 | 0.009 | met |
| spec/main/ss_sample_6 | 13 | 11 | 12 | 1110.7 | 2.0024 2.0025 2.0025 2.0027 | 0.009 | met |
| spec/main/ss_sample_7 | 11 | 11 | 11 | 1110.7 | 2.0064 2.0064 2.0065 2.0067 | 0.008 | met |
| spec/main/ss_sample_8 | 9 | 17 | 13 | 1110.7 | 2.0040 2.0040 2.0041 2.0042 | 0.008 | met |
| spec/main/ss_sample_9 | 12 | 17 | 15 | 1110.7 | 2.0032 2.0032 2.0033 2.0032 | 0.006 | met |
| spec/main/ss_sample_10 | 9 | 18 | 14 | 1110.7 | 2.0021 2.0021 2.0022 2.0022 | 0.003 | met |
| spec/main/ss_sample_11 | 10 | 13 | 12 | 1110.7 | 1.9997 1.9997 1.9999 2.0002 | 0.011 | met |
| spec/main/ss_sample_12 | 14 | 11 | 13 | 1110.7 | 1.9991 1.9991 1.9993 1.9994 | 0.006 | met |
| spec/main/ss_sample_13 | 12 | 17 | 15 | 1110.7 | 2.0006 2.0006 2.0007 2.0006 | 0.006 | met |
| spec/main/ss_sample_14 | 16 | 12 | 14 | 1110.7 | 2.0006 2.0006 2.0008 2.0008 | 0.001 | met |
| spec/main/ss_sample_15 | 12 | 16 | 14 | 1110.7 | 2.0004 2.0004 2.0004 2.0004 | 0.001 | met |
| spec/main/ss_sample_16 | 21 | 7 | 14 | 1110.7 | 2.0023 2.0024 2.0025 2.0024 | 0.001 | met |
| spec/main/ss_sample_17 | 9 | 13 | 11 | 1110.7 | 2.0029 2.0029 2.0030 2.0031 | 0.005 | met |
| spec/main/ss_sample_18 | 12 | 12 | 12 | 1110.7 | 2.0021 2.0021 2.0022 2.0024 | 0.009 | met |
| spec/main/ss_sample_19 | 12 | 13 | 13 | 1110.7 | 1.9959 1.9959 1.9961 1.9962 | 0.007 | met |
| spec/main/ss_sample_20 | 8 | 19 | 14 | 1110.7 | 1.9990 1.9990 1.9991 1.9991 | 0.001 | met |
| spec/main/ss_temp_85_vdd_1.62 | 14 | 14 | 14 | 1110.7 | 2.0011 2.0012 2.0012 2.0012 | 0.001 | met |

22 of 22 runs met every bound.
