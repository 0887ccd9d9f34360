# Untrimmed gain over mismatch at ss and ss_cold

The untrim bench gives the gain at the reset code 16 for 20 fixed-seed mismatch samples, each channel, at the two slow corners. This record is for the core and bias of runs/core_stab.md.

## Run

benches/untrim.sp holds wg_bias, wg_clkgen, both wg_sampler channels and wg_core with code 16 from kit tie cells. The supply is up from the start with the CM control node at 0.66 V, and the input stays at zero for twenty periods. Then each channel takes +200 mV and -200 mV, each right after a zero sample on the shared amplifier input, and the gain of each channel is taken from that pair 100 ps before its amplify phase ends.

`signoff sim signoff/wendel_gain.toml untrim --corner CORNER --samples 20 -j 1 --out build/core_untrim_CORNER` at ss and ss_cold, schematic, ngspice-45 on one thread. The netlists were spice/wg_core.spice (sha256 efc3b48f8cf3...), spice/wg_bias.spice (f0823bc73232...) and spice/wg_sampler.spice (34c83391ede9...) as it stood in the working tree. The bench was 6625c03171d5.... One sample takes about 30 s.

## Results

| Figure | ss | ss_cold |
|---|---|---|
| gain_untrimmed, 40 values (1.91 to 2.09) | 1.9867 to 2.0092 | 1.9572 to 1.9969 |
| Mean | 1.9988 | 1.9822 |
| Sigma | 0.27% | 0.59% |
| Output offset at zero input, sigma | 7.7 mV | 8.4 mV |
| vocm at the first pair | 0.900 to 0.916 V | 0.896 to 0.955 V |

Both means are within 2 +-1.5%. The two corners now differ by 0.8% in mean gain, against 4.5% for the first cut (1.936 at ss and 2.025 at ss_cold). With no mismatch the gains were 1.998 at ss and 1.993 at ss_cold.

## Cause of the temperature difference

The first cut's vcmi came from a Min replica on a 38 kOhm resistor, an output impedance of about 40 kOhm on 1.8 pF. A diagnostic copy of the deck saved vcmi, the amplifier inputs and S. The top-plate precharge kicks of the samplers had moved vcmi to 1.30 V at ss and to 1.07 V at ss_cold against 1.18 and 1.19 V at the operating point, and it was still moving during the record. S therefore sat at 0.65 V at ss and at 0.36 V at ss_cold, and the uncascoded tail's gds, which depends on its Vds, gave gains 5% apart. vcmi now comes from a symmetric OTA buffer in wg_bias. It holds vcmi to within 0.1 mV over the record, and 5 to 8 mV below its reference over the four corners. With the cascoded tail the two corners agreed within 0.05% before the resistor ratio was re-centred.

## Centring

The earlier RD and RF (6 and 7 units a side) read 1.964 at both slow corners once the temperature term was gone. RF/RD is now 9/7 with the trim segments scaled to keep the same share of RF, which gives the means above.

## Not met or open

At ss_cold some samples still have an output common mode up to 0.955 V at the first pair, 20 periods after the start, because the CM loop settles slowly there from its initial condition. The output offset sigma of about 8 mV is above the 2 mV (6 mV at 3 sigma) budget.
