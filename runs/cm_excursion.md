# Output common mode after full-scale steps at ff, 1.62 V, 85 C

At ff with low resistors and capacitors, 1.62 V and 85 C, the main bench on commit 31c327e (extracted core) read the output common mode at 0.839 V at a phase end, 0.873 V idle, and its start-up at 1309 ns (runs/crossings.md, main_record at ff_hot_low). The lowest phase ends all follow a step of 0.9 to 1 V at the output. A full-scale level amplified after itself read 0.876 V, and a full-scale level held for several periods settles at the idle level within 1 mV, so the sag is the response to the step and not to the level.

## Runs

The deck is the core_step run deck that `signoff sim benches/crossings/crossings.toml core_step --corner ff_hot_low --schematic` wrote on commit 31c327e, with code 16 and the nodes and device currents below saved. Each variant edits a copy of that deck or of its cell netlist outside the product and runs in ngspice 45 on one thread, so every figure here is from the schematic core. The columns give vocm 0.7 ns before the end of the amplify phase: idle, +250 mV after a zero sample, and +250 mV after -250 mV (a 1 V output step). The last column is the deck's step_err_mv, the 1 V step's phase end against the same phase held.

| Variant | Idle, V | +250 after 0, V | +250 after -250, V | step_err_mv |
|---|---|---|---|---|
| As drawn | 0.8727 | 0.8484 | 0.8562 | 0.57 |
| CM loop opened, Mcm gate held at 0.558 V | 0.8815 | 0.8520 | 0.8583 | 0.16 |
| vbn, vbp and vbpc held by 1 uF | 0.8723 | 0.8671 | 0.8654 | 1.17 |
| vbn held by 1 uF | 0.8722 | 0.8654 | 0.8639 | 2.15 |
| vbp and vbpc held by 1 uF | 0.8728 | 0.8484 | 0.8572 | 1.42 |
| Output sink gates held, tail cascode gates on vbn | 0.8727 | 0.8593 | 0.8558 | 2.00 |
| vbn from four diode units | 0.8727 | 0.8612 | 0.8534 | 4.74 |
| vbn with 9 pF | 0.8723 | 0.8632 | 0.8625 | 2.01 |
| vbn from four diode units with 7 pF | 0.8723 | 0.8629 | 0.8623 | 1.60 |
| Tail reference 45 uA | 0.8938 | 0.8706 | 0.8776 | 1.19 |

## Reading

The step pulls vbn down by about 10 mV through the gate-drain capacitance of the output sinks and of the tail cascode on the side whose S falls, since that cascode enters triode when S reaches 0.28 V. With one 2/0.5 diode at 20 uA and 0.2 pF on the line, vbn takes some 10 ns to return. Both tail cascodes' sources follow it, and the tail devices, which sit at a Vds of 0.19 V at this crossing, lose about 10 uA between them (327.6 uA idle, 317 uA 5 ns into the step), so the output common mode falls. Holding vbn alone removes most of the sag, while holding vbp and vbpc or opening the CM loop does not. The CM loop helps a little, through the slow iref node.

The idle level sits 27 mV low for another reason. Mcm carried 12.9 uA against its replica's 20 uA, so vctl settled 28 mV below vbcm, and the loop's DC gain at this crossing is only about 6.

## Whole circuit

`signoff sim benches/crossings/crossings.toml main_record --corner C` with wg_core extracted from its layout (unchanged throughout) and every other block as its schematic. The runs on commit 31c327e at tt, ss and ff used a copy of the configuration whose wg_bias is that commit's file, byte for byte. Each cell gives the output common mode over the phase ends, the residue error, the start-up, and vocm and vcmi at the first trial less their values at the last +200 mV pair of channel 1.

| Corner | 31c327e, 40 uA reference | b38d9cd, vbn held and 42.5 uA | 1867316, 42.5 uA |
|---|---|---|---|
| tt | 0.893 to 0.900 V, 13.5 mV, 69 ns, -3.7 and 0.4 mV | 0.903 to 0.913 V, 14.2 mV, 119 ns, -0.1 and 0.4 mV | 0.901 to 0.911 V, 13.6 mV, 69 ns, -3.8 and 0.4 mV |
| ss | 0.889 to 0.906 V, 7.2 mV, 119 ns, -6.8 and 0.9 mV | 0.905 to 0.912 V, 9.5 mV, 179 ns, -5.3 and 0.9 mV | 0.899 to 0.917 V, 7.3 mV, 119 ns, -6.8 and 0.9 mV |
| ss_cold | 0.893 to 0.904 V, 10.5 mV, 169 ns, -5.7 and 0.4 mV | 0.902 to 0.913 V, 11.0 mV, 219 ns, -2.8 and 0.4 mV | 0.900 to 0.913 V, 10.5 mV, 169 ns, -6.0 and 0.4 mV |
| ff | 0.884 to 0.896 V, 9.7 mV, 19 ns, 1.9 and 0.1 mV | 0.897 to 0.902 V, 9.3 mV, 39 ns, 2.5 and 0.1 mV | 0.893 to 0.907 V, 9.8 mV, 19 ns, 2.5 and 0.1 mV |
| ff, 1.62 V, 85 C | 0.839 to 0.895 V, 21.4 mV, 1309 ns, -7.5 and 0.9 mV | 0.865 to 0.893 V, 19.6 mV, 69 ns, -6.0 and 0.8 mV | 0.852 to 0.908 V, 20.7 mV, 729 ns, -8.0 and 0.9 mV |

The held vbn also changes the step itself. `signoff sim benches/crossings/crossings.toml core_step --corner ss` (extracted core) reads the core_step_code0 and core_step_code31 rows as follows. Every line but the third ran through a copy of the configuration whose wg_bias is that state's file, byte for byte.

| wg_bias | Code 0, mV | Code 31, mV |
|---|---|---|
| 31c327e, 40 uA reference | 1.74 | 2.78 |
| vbn held, 40 uA reference | 1.80 | 4.25 |
| b38d9cd, vbn held and 42.5 uA | 1.91 | 4.05 |
| 1867316, 42.5 uA | 1.86 | 2.56 |

The kick on vbn had been hiding part of the step's slow tail, so holding vbn waits for the step's own fix.

On commit 1867316 the same bench reads 1.16 and 7.04 mV at tt, 6.03 and 0.75 mV at ss_cold, and 2.49 and 2.28 mV at ff (codes 0 and 31), where commit 31c327e read 5.99 and 0.70 mV at ss_cold; the rows hold at ss and ss_cold only.
