current_design et_seq

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# d moves behind the comparator's latch just after the CLK fall; the host's start, awake and
# osr_sel follow the same edge
set_input_delay -clock clk -clock_fall -max 20 [get_ports {d start awake osr_sel[*]}]
set_input_delay -clock clk -clock_fall -min 5 [get_ports {d start awake osr_sel[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs -no_clocks]

# the analog switches must see rst and chop within 10 ns of the CLK rise that starts phase 1
set_output_delay -clock clk -max 990 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.05 [all_outputs]

# por_n is asynchronous: it is released through the synchronizer inside the block
set_false_path -from [get_ports por_n]
