# Calibration logic constraints

current_design wg_cal

# Clock
# The logic runs on ph2 at 50 MHz and is timed at 10 ns. The comparator's
# decision only settles after ph2 falls, half a period ahead of the edge that
# takes it, and the trim code must reach the core early in the amplify phase.
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Inputs
# The decision comes from the comparator latch up to 4 ns into the timed period.
set_input_delay -clock clk -max 4.0 [get_ports {dec start reset}]
set_input_delay -clock clk -min 0.0 [get_ports {dec start reset}]

# Start and reset are asynchronous to the clock and each passes two registers
# before it is used, so they keep their setup bound but have no hold or
# removal relation to the clock.
set_false_path -hold -from [get_ports {start reset}]

# Outputs
# The code and the phase controls leave 3 ns from the clock edge to the pins.
set_output_delay -clock clk -max 7.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
