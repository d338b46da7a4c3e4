# CLOCKS
create_clock -name clk312 -period 3.2 [get_ports clk312]
create_generated_clock -name word_clk -source [get_ports clk312] -divide_by 2 \
    [get_pins -of_objects [get_nets word_clk] -filter "direction == output"]
set_clock_uncertainty 0.1 [all_clocks]

# TSPC GROUPS
# The groups change 153 to 358 ps after the clk312 falling edge over the corners (cmos_chain
# tq_min_ps at fast and tq_max_ps at slow, .ci/run at 90c9dbf), taken here as 150 to 365 ps.
set_input_delay -clock clk312 -clock_fall -max 0.365 [get_ports din*]
set_input_delay -clock clk312 -clock_fall -min 0.150 [get_ports din*]

# WORD-CLOCK PORTS
set word_inputs [get_ports {bus_address* bus_write bus_read bus_write_data*}]
set word_outputs [all_outputs]
set_input_delay -clock word_clk -max 1.6 $word_inputs
# The bus comes from word-clock flops, so it changes a clock-to-output delay after the edge at the earliest.
set_input_delay -clock word_clk -min 0.1 $word_inputs
set_output_delay -clock word_clk -max 1.6 $word_outputs
set_output_delay -clock word_clk -min 0.0 $word_outputs

# RESET
# rst_n reaches only the clears of the two synchronisers, which take it at any time.
set_input_delay -clock clk312 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# ENVIRONMENT
set_driving_cell -lib_cell sg13g2_buf_2 [delete_from_list [all_inputs] [get_ports clk312]]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05


# SYNCHRONISED RESETS
# Each synchroniser output drives every clear of its domain through a buffer tree that only the
# physical flow builds. Unbuffered it reads tens of ns, so its recovery and removal are left to the
# routed timing.
set_false_path -through [get_nets {rst312_n word_rst_n}]
