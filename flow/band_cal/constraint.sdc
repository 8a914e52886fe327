# band_cal timing
current_design band_cal

# Clocks
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]

# The divided clock runs at the divide-by-32 of the top band with margin:
# 5.0 GHz / 2 / 32 is 78 MHz, constrained here at 80 MHz.
create_clock -name clk_div -period 12.5 [get_ports clk_div]

# Every crossing between the two clocks is a two-flop synchroniser or the
# toggle handshake that returns through two reference flops, so no path
# between them is timed.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_div]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Reference-domain inputs
# rst_n also clears the divided domain, whose release the clock groups leave
# untimed. The count gate is low while rst_n is low, so no divided-domain flop
# changes on the edges that follow the release.
set_input_delay -clock clk_ref -max 6.0 [get_ports {start rst_n}]
set_input_delay -clock clk_ref -min 1.0 [get_ports {start rst_n}]

# Reference-domain outputs
set_output_delay -clock clk_ref -max 6.0 [get_ports {band[*] done error}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {band[*] done error}]
