# Calibration over mismatch samples at ss

ngspice through `signoff sim`, runs under build/records/mismatch_ss made by `make` (see mk/records.mk). Every block is simulated as its schematic except wg_core, which is extracted from its layout. Every run is listed, failures too. Gains are each channel's +-200 mV pairs after a zero sample, at the start and the end of the record.

| Run | Code A | Code B | Final code | Done, ns | Gains | Drift, % | Verdict |
|---|---|---|---|---|---|---|---|
| spec/main/ss | 31 | 31 | 31 | 1110.7 | 1.9048 1.9051 1.9052 1.9045 | 0.038 | missed: gain outside 1.97 to 2.03, code_a outside codes 1 to 30, code_b outside codes 1 to 30 |
| spec/main/ss_sample_1 | 30 | 31 | 31 | 1110.7 | 1.9163 1.9166 1.9154 1.9144 | 0.051 | missed: gain outside 1.97 to 2.03, code_b outside codes 1 to 30 |
| spec/main/ss_sample_2 | 31 | 31 | 31 | 1110.7 | 1.9304 1.9308 1.9301 1.9288 | 0.067 | missed: gain outside 1.97 to 2.03, code_a outside codes 1 to 30, code_b outside codes 1 to 30 |
| spec/main/ss_sample_3 | 28 | 31 | 30 | 1110.7 | 1.9170 1.9174 1.9182 1.9178 | 0.021 | missed: gain outside 1.97 to 2.03, code_b outside codes 1 to 30 |
| spec/main/ss_sample_4 | 29 | 31 | 30 | 1110.7 | 1.9113 1.9116 1.9109 1.9104 | 0.023 | missed: gain outside 1.97 to 2.03, code_b outside codes 1 to 30 |
| spec/main/ss_sample_5 | 31 | 27 | 29 | 1110.7 | 1.9125 1.9128 1.9123 1.9123 | 0.015 | missed: gain outside 1.97 to 2.03, code_a outside codes 1 to 30 |
| spec/main/ss_sample_6 | 31 | 31 | 31 | 1110.7 | 1.9186 1.9190 1.9197 1.9188 | 0.048 | missed: gain outside 1.97 to 2.03, code_a outside codes 1 to 30, code_b outside codes 1 to 30 |
| spec/main/ss_sample_7 | 31 | 27 | 29 | 1110.7 | 1.9187 1.9190 1.9192 1.9191 | 0.015 | missed: gain outside 1.97 to 2.03, code_a outside codes 1 to 30 |
| spec/main/ss_sample_8 | 31 | 27 | 29 | 1110.7 | 1.9274 1.9277 1.9276 1.9274 | 0.017 | missed: gain outside 1.97 to 2.03, code_a outside codes 1 to 30 |
| spec/main/ss_sample_9 | 27 | 31 | 29 | 1110.7 | 1.9242 1.9245 1.9249 1.9246 | 0.016 | missed: gain outside 1.97 to 2.03, code_b outside codes 1 to 30 |
| spec/main/ss_sample_10 | 27 | 31 | 29 | 1110.7 | 1.9226 1.9229 1.9235 1.9233 | 0.015 | missed: gain outside 1.97 to 2.03, code_b outside codes 1 to 30 |
| spec/main/ss_sample_11 | 31 | 25 | 28 | 1110.7 | 1.9473 1.9476 1.9466 1.9467 | 0.016 | missed: gain outside 1.97 to 2.03, code_a outside codes 1 to 30 |
| spec/main/ss_sample_12 | 29 | 31 | 30 | 1110.7 | 1.9086 1.9089 1.9090 1.9087 | 0.016 | missed: gain outside 1.97 to 2.03, code_b outside codes 1 to 30 |
| spec/main/ss_sample_13 | 31 | 27 | 29 | 1110.7 | 1.9250 1.9253 1.9252 1.9251 | 0.016 | missed: gain outside 1.97 to 2.03, code_a outside codes 1 to 30 |
| spec/main/ss_sample_14 | 25 | 28 | 27 | 1110.7 | 1.9180 1.9182 1.9181 1.9181 | 0.014 | missed: gain outside 1.97 to 2.03 |

0 of 15 runs met every bound.

These runs were made on revision 68002b2, whose drawn core still had the 8 x 8 um Miller capacitors and settled slowly at ss (the core_step bench read 20.9 mV of drift in the last ns, runs/layout_core.md), so calibration there compares a residue that is still moving. Samples 15 to 20 were stopped before they ended, to free the machine for the CI run, and are not listed. The record has not been repeated on the 9 x 9 um core.
