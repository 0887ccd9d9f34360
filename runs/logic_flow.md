# Calibration logic reset test, OpenROAD flow and planted fault

These runs cover rtl/wg_cal.sv (sha256 63ea3aba1502...) as it stands, with the reset test tb/reset/tb_wg_cal_reset.sv (3cc00039737c...), the flow configuration flow/config.mk (7c868902168a...), its constraints flow/wg_cal.sdc (1b34e47edd25...) and the corner report flow/corner_slack.tcl (1d0bc0d87765...). The tools were Icarus Verilog 13.0 (/usr/local/bin/iverilog), Yosys 0.69 with its built-in slang front end, OpenROAD 26Q2, KLayout 0.30.8 and OpenROAD-flow-scripts from $FLOW_HOME (/opt/orfs/flow), platform sky130hd.

## Reset test

`signoff sim build/logic2/wg.toml reset --out build/logic2_reset` runs `python3 tb/reset/run_reset.py`, which compiles the RTL and the testbench with `iverilog -g2012 -Wall -Wno-timescale` and runs them in vvp. The testbench asserts reset with the clock, start and dec unknown, runs the clock with reset held, releases reset with start and dec still unknown, then makes them known, resets again, calibrates to done, corrupts the state with an unknown decision in the middle of a search and resets from there. It counts the unknown or floating bits of the nine outputs at 169 instants, one after every rising edge and one at every falling edge of those phases.

| Case | Samples | Unknown bits | Row logic_reset |
|---|---|---|---|
| rtl/wg_cal.sv as it stands | 169 | 0 | met |
| Scratch copy with pol left out of the reset (build/logic2/scratch_project) | 169 | 110 | missed |

The scratch copy shows pol unknown from the first sample until the bias wait sets it, which is 110 of the samples. A second scratch copy in which done never rises stops the testbench with its own error, and the runner then exits with 2.

## Flow

`signoff sim build/logic2/wg.toml flow --out build/logic2_flow` runs `python3 flow/run_flow.py`. It empties build/flow, runs the flow's `make finish` and `make drc` there with NUM_CORES = 2, and reads the figures from the flow's reports. The gate netlist (build/flow/results/sky130hd/wg_cal/base/1_2_yosys.v) is rebuilt from the RTL in every run.

The clock is constrained at 10 ns against the 20 ns of ph2, with 0.2 ns of setup and 0.05 ns of hold uncertainty, 4 ns of input delay, 7 ns of output delay and derates of 0.95 early and 1.05 late on cells and nets. The corners are the slow view at 1.60 V and 100 C and the fast view at 1.95 V and -40 C, with HOLD_SLACK_MARGIN and SETUP_SLACK_MARGIN of 0.1 ns. The slack below is the flow's own, after RCX extraction in its final report, and matches its metrics finish__timing__setup__ws and finish__timing__hold__ws.

| Figure | slow | fast | Worst | Row |
|---|---|---|---|---|
| Setup slack, ns | 0.4495 | 1.9933 | 0.4495 | flow_setup met |
| Hold slack, ns | 0.6298 | 0.1546 | 0.1546 | flow_hold met |

| Figure | Value | Row |
|---|---|---|
| Detailed-route violations (5_2_route.log and 5_route_drc.rpt) | 0 | flow_route met |
| KLayout DRC violations (6_drc_count.rpt) | 0 | no row |
| Standard cells, area | 214, 1812 um2 in a 60 by 60 um core | |
| Critical setup path | code[4] register to its output pin, slow corner | |

The router needed three iterations (22, 18, then 0 violations). Two runs on the same files gave the same figures. Through signoff the bench took 95 and 100 s of wall time and about 2.1 min of CPU time (116 to 121 s user, 9 s system), of which KLayout's DRC is about 8 s.

## Planted fault

tests/faults/logic_average_rounding_dropped.patch truncates the average of the two searches. It applies with `patch -p1` to a scratch copy (build/logic2/fault_project), where `python3 tb/logic/run_logic.py` counts 148 failed checks of 949 (for example "all decisions 0: final code 15, expected 16") and exits with 1.

tb/logic/run_logic.py now exits with 0 once the testbench has run to its end and printed its counts, and with 2 when it stops early or prints no count, so the row logic_bench judges the count. With the entry fails = "spec:logic_bench" in signoff/wendel_gain.toml, the faults check of the CI run on commit 8542829 caught the patch (2 of 2 faults of the models configuration caught).
