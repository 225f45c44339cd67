current_design lpf_ctrl

# VIRTUAL CLOCK
# tsel is set by the production tester over its test bus and only changes between measurements, so a
# 10 ns period with 30% of it on each side still bounds the decode far tighter than the bus ever needs.
set clk_period 10.0
set io_pct     0.3
create_clock -name vclk -period $clk_period

# PORTS
# The outputs drive the gates of the test-bus transmission gates (16 um PMOS) and their wiring.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]
set_input_delay  -clock vclk -max [expr {$clk_period * $io_pct}] [all_inputs]
set_input_delay  -clock vclk -min 0.0 [all_inputs]
set_output_delay -clock vclk -max [expr {$clk_period * $io_pct}] [all_outputs]
set_output_delay -clock vclk -min 0.0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
