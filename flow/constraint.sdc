current_design orcbiquad_ctrl

# clocks
create_clock -name clk_ref -period 1000 [get_ports clk_ref]
create_clock -name comp -period 250 [get_ports comp]

# comp comes from the oscillator and has no phase relation to clk_ref. Each
# crossing goes through a two-flop synchroniser, and the count bus is sampled
# only after it has been still for two clk_ref cycles.
set_clock_groups -asynchronous -group {clk_ref} -group {comp}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]
set_output_delay -max 100 -clock clk_ref [all_outputs]
set_output_delay -min 0 -clock clk_ref [all_outputs]

# rst_n, test_en and pd are asynchronous and reach only clears and the start
# synchroniser. The comparator domain leaves its clear without regard to comp,
# so the release must reach all of its flops well inside a comp period. They
# keep that bound but no hold check.
set_max_delay 50 -ignore_clock_latency -from [get_ports {rst_n test_en pd}]
set_false_path -hold -from [get_ports {rst_n test_en pd}]

# search_en is a static pin
set_false_path -from [get_ports search_en]

# derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
