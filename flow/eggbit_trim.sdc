current_design eggbit_trim

# CLOCK
# The search's registers take the falling edge at 20 ns and the macro takes
# the rising edge at 0 and 40 ns. The macro's CLK pin is taken to see the
# tester's clock with no tree, so the search's own tree latency counts
# against its half-cycle paths.
create_clock -name clk -period 40 -waveform {0 20} [get_ports clk]

# Setup uncertainty covers the tester clock's jitter and duty-cycle error,
# which shorten the half cycle.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# PORT GROUPS
set macro_pins [get_ports {a[*] d[*] we ce trim[*]}]
set macro_data [get_ports {q[*]}]
set tester_inputs [get_ports {test a_in[*] d_in[*] we_in ce_in trim_in[*]}]
set tester_outputs [get_ports {trim_out[*] empty at_edge broken done}]
set reset [get_ports rst_n]

# DRIVERS AND LOADS
# Each output is taken as a few gate inputs and about 100 um of route (20 fF).
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $macro_data $tester_inputs $reset]
set_load 0.02 [all_outputs]

# MACRO PINS
# A, D and WE are taken at the rising edge and CE is latched while CLK is
# low, so everything driven to the macro has from the falling edge to the
# next rising edge. 2 ns is held back for the macro's input registers and
# clock gate, and their hold after the rising edge is taken as 1 ns.
set_output_delay -clock clk -max 2.0 $macro_pins
set_output_delay -clock clk -min -1.0 $macro_pins

# Q is valid at most 10 ns (the specification's access time) after the rising
# edge and is sampled at the falling edge. It is taken to change no earlier
# than the rising edge.
set_input_delay -clock clk -max 10.0 $macro_data
set_input_delay -clock clk -min 0.0 $macro_data

# TESTER PORTS
# The tester changes its outputs at the falling edge, 1 to 5 ns after it,
# and samples the flags and code at a falling edge with 5 ns of setup and
# 0.5 ns of hold. The functional inputs pass to the macro's pins in normal
# mode, so those paths have the half cycle too.
set_input_delay -clock clk -clock_fall -max 5.0 $tester_inputs
set_input_delay -clock clk -clock_fall -min 1.0 $tester_inputs
set_output_delay -clock clk -clock_fall -max 5.0 $tester_outputs
set_output_delay -clock clk -clock_fall -min -0.5 $tester_outputs

# RESET
# rst_n is asserted at any time and released by the tester at a falling
# edge, so recovery is checked against the next falling edge.
set_input_delay -clock clk -clock_fall -max 5.0 $reset
set_input_delay -clock clk -clock_fall -min 1.0 $reset

# Removal is waived from rst_n. A release that races the falling edge leaves
# every register either in its reset value or in the value that an edge in
# IDLE with test low loads, which is the same.
set_false_path -hold -from $reset
