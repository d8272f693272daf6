# kodal_block timing

# One clock: kodal cells evaluate while CLK is high and sample at its fall
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# Input pairs arrive as from a kodal cell, early in the high phase
set_input_delay 1.0 -clock clk [get_ports {in* set_b}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {in* set_b clk}]

# Output pairs are sampled by the next block at the CLK fall
set_output_delay 0.5 -clock clk -clock_fall [get_ports out*]
set_load 0.002 [get_ports out*]
