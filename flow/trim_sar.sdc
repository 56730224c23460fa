# trim_sar: the column's 10 MHz clock, I/O budgets from the analog interface buffers

source /opt/signoff/sdc.tcl

create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# each port is driven by, or drives, an sg13g2 buffer of trim_sar_io
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CAL, EXP and RD pass through synchronisers and RST_N is an asynchronous reset, but each
# keeps a budget, as OVER does, because they come from registers on the same clock.
set inputs [get_ports {rst_n cal exp rd over}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 30.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 20.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
