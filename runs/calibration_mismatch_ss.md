# Calibration over 20 mismatch samples at ss

ngspice through `signoff sim`, runs under build/records/mismatch_ss made by `make` (see mk/records.mk). Every block is simulated as its schematic except wg_core, which is extracted from its layout. Every run is listed, failures too. Gains are each channel's +-200 mV pairs after a zero sample, at the start and the end of the record.

| Run | Code A | Code B | Final code | Done, ns | Gains | Drift, % | Verdict |
|---|---|---|---|---|---|---|---|
| spec/main/ss | 19 | 19 | 19 | 1110.7 | 1.9988 1.9988 1.9990 1.9996 | 0.031 | met |
| spec/main/ss_sample_1 | 27 | 15 | 21 | 1110.7 | 1.9888 1.9888 1.9888 1.9895 | 0.037 | met |
| spec/main/ss_sample_2 | 27 | 19 | 23 | 1110.7 | 1.9994 1.9994 1.9990 1.9993 | 0.013 | met |
| spec/main/ss_sample_3 | 17 | 23 | 20 | 1110.7 | 1.9811 1.9811 1.9818 1.9827 | 0.048 | met |
| spec/main/ss_sample_4 | 24 | 15 | 20 | 1110.7 | 1.9845 1.9846 1.9844 1.9853 | 0.046 | met |
| spec/main/ss_sample_5 | 23 | 17 | 20 | 1110.7 | 1.9769 1.9769 1.9771 1.9781 | 0.046 | met |
| spec/main/ss_sample_6 | 21 | 23 | 22 | 1110.7 | 1.9880 1.9880 1.9885 1.9889 | 0.020 | met |
| spec/main/ss_sample_7 | 17 | 23 | 20 | 1110.7 | 1.9760 1.9760 1.9762 1.9771 | 0.045 | met |
| spec/main/ss_sample_8 | 15 | 27 | 21 | 1110.7 | 1.9959 1.9959 1.9964 1.9972 | 0.039 | met |
| spec/main/ss_sample_9 | 13 | 31 | 22 | 1110.7 | 1.9805 1.9805 1.9806 1.9810 | 0.020 | missed: code_b outside codes 1 to 30 |
| spec/main/ss_sample_10 | 17 | 23 | 20 | 1110.7 | 1.9870 1.9870 1.9874 1.9884 | 0.048 | met |
| spec/main/ss_sample_11 | 27 | 17 | 22 | 1110.7 | 1.9921 1.9922 1.9915 1.9919 | 0.020 | met |
| spec/main/ss_sample_12 | 23 | 15 | 19 | 1110.7 | 1.9963 1.9963 1.9969 1.9974 | 0.028 | met |
| spec/main/ss_sample_13 | 17 | 23 | 20 | 1110.7 | 1.9834 1.9834 1.9834 1.9843 | 0.049 | met |
| spec/main/ss_sample_14 | 16 | 17 | 17 | 1110.8 | 1.9885 1.9885 1.9888 1.9900 | 0.062 | met |
| spec/main/ss_sample_15 | 15 | 17 | 16 | 1110.7 | 1.9760 1.9759 1.9763 1.9777 | 0.076 | met |
| spec/main/ss_sample_16 | 31 | 7 | 19 | 1110.7 | 2.0145 2.0145 2.0147 2.0155 | 0.037 | missed: code_a outside codes 1 to 30 |
| spec/main/ss_sample_17 | 25 | 15 | 20 | 1110.7 | 1.9872 1.9872 1.9874 1.9883 | 0.048 | met |
| spec/main/ss_sample_18 | 16 | 17 | 17 | 1110.7 | 1.9875 1.9875 1.9879 1.9890 | 0.058 | met |
| spec/main/ss_sample_19 | 7 | 31 | 19 | 1110.7 | 1.9941 1.9942 1.9939 1.9945 | 0.032 | missed: code_b outside codes 1 to 30 |
| spec/main/ss_sample_20 | 25 | 7 | 16 | 1110.7 | 1.9807 1.9807 1.9811 1.9826 | 0.071 | met |

18 of 21 runs met every bound.
