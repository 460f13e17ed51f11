###############################################################################
# Created by write_sdc
###############################################################################
current_design eggbit_trim
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 40.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.5000 clk
set_clock_uncertainty -hold 0.1000 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {a_in[0]}]
set_input_delay 5.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {a_in[0]}]
set_output_delay -1.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {a[0]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {a[0]}]
set_false_path -hold\
    -from [get_ports {rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {trim_in[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {trim_in[0]}]
set_timing_derate -early -cell_delay 0.9500
set_timing_derate -early -net_delay 0.9700
set_timing_derate -late -cell_delay 1.0500
set_timing_derate -late -net_delay 1.0600
###############################################################################
# Design Rules
###############################################################################
