# Foudra decoder constraints

current_design foudra_decoder

# Clock
create_clock -name bb_clk -period 8.889 [get_ports bb_clk]
set_clock_uncertainty -setup 0.2 [get_clocks bb_clk]
set_clock_uncertainty -hold 0.05 [get_clocks bb_clk]

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Drive the inputs and load the enables with 20 fF
set data_inputs [get_ports {acw[*] rst_n}]
set enables [get_ports {main_en[*] peak_en[*] peak_run}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.02 $enables

# Give the baseband half the period
# The code word and the reset, whose release the baseband synchronises to
# bb_clk, come from its registers across the chip. Their launch and wire are
# taken as 0.3 to 4.4 ns, so the reset's recovery and removal are timed too.
set_input_delay -clock bb_clk -max 4.4 $data_inputs
set_input_delay -clock bb_clk -min 0.3 $data_inputs

# Give the enable drivers the other half
# No register captures the enables in the core. They must reach the enable
# drivers within 4.4 ns, so that the drivers and units settle in the rest of
# the period, and a minimum of 0 ns only keeps them from changing ahead of the
# clock edge.
set_output_delay -clock bb_clk -max 4.4 $enables
set_output_delay -clock bb_clk -min 0 $enables
