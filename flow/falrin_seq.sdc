# Falrin sequencer constraints
current_design falrin_seq

set clk_period 1.86
set capture_window 0.93

create_clock -name clk_div -period $clk_period [get_ports clk_div]
set_clock_uncertainty 0.05 [get_clocks clk_div]

# Derate cells and nets at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Hand clk_en to the full-rate gate
# The gate samples clk_en two full-rate periods (0.93 ns) after the clk_div
# edge that launched it, so clk_en and clk_ready must settle within 0.93 ns.
set_output_delay -max [expr {$clk_period - $capture_window}] -clock clk_div [get_ports {clk_en clk_ready}]
set_output_delay -min 0 -clock clk_div [get_ports {clk_en clk_ready}]

# Bound the asynchronous inputs
# amp_ok and pd only reach synchronisers, asynchronous clears and the pd_a
# gate, so they keep a setup bound and no hold check.
set async_inputs [get_ports {amp_ok pd}]
set_input_delay 0 -clock clk_div $async_inputs
set_max_delay 1.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Bound pd_a, which the analog side takes asynchronously
set_max_delay $clk_period -to [get_ports pd_a]
set_false_path -hold -to [get_ports pd_a]
