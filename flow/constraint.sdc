current_design wakeup_sequencer

create_clock -name clk -period 1000 [get_ports clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [get_ports valid]

# valid is read by the core logic on the same clock
set_output_delay 200 -clock clk [get_ports valid]

# rst_n comes from the level shifter, asynchronous to clk. The synchroniser holds
# the counter for two edges after the release, so the release is bounded to
# 10 ns at every flop instead of being timed against clk, and has no hold check.
set_max_delay 10 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
