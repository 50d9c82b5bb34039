# Healm sequencer constraints for the OpenROAD flow

# Clock
create_clock -name clk -period 100 [get_ports CLK]

# Ports
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK PD}]
set_load 0.02 $outputs
set_output_delay -clock clk -max 20 $outputs
set_output_delay -clock clk -min 0 $outputs

# PD is cut rather than given an input delay, because it is asynchronous to CLK and its
# release reaches only the first synchroniser stage (the second stage then samples a low
# first stage, and PLATE is still held clear by the wake flag).
set_false_path -from [get_ports PD]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
