# Smira logic constraints

# Reference clock, 100 MHz
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
set_clock_uncertainty -setup 0.2 [get_clocks ref_clk]
set_clock_uncertainty -hold 0.05 [get_clocks ref_clk]

# Drivers and loads
set analog_inputs [get_ports {phase_ok q[*]}]
set register_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set analog_outputs [get_ports {band[*] trim[*] en force_en force_sel[*] precharge cal gate s[*]}]
set register_outputs [get_ports {reg_rdata[*] lock lol cal_fail}]

# The detector's NOR and the counter's flip-flops drive phase_ok and q about as a buf_1 does
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $analog_inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [concat [get_ports rst_n] $register_inputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports ref_clk]

# About 60 to 100 um of wire and a few gates at each end
set_load 0.015 $analog_outputs
set_load 0.010 $register_outputs

# On-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Count port delays from the mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]

# Register interface: launched and captured by flip-flops on the reference outside the block,
# so 3.5 ns each way for their clock-to-output, wiring and setup, and 3 ns inside for reg_addr
# through the read mux to reg_rdata
set_input_delay {*}$outside -max 3.5 $register_inputs
set_input_delay {*}$outside -min 0.0 $register_inputs
set_output_delay {*}$outside -max 3.5 $register_outputs
set_output_delay {*}$outside -min 0.0 $register_outputs

# phase_ok leaves the detector's window flip-flops within about 2 ns of the reference edge.
# q comes from a ripple counter on the prescaler clock, which the logic reads only three
# cycles after the gate has closed. Both get 4 ns, which leaves 6 ns for the subtractor
# and comparators behind q.
set_input_delay {*}$outside -max 4.0 $analog_inputs
set_input_delay {*}$outside -min 0.0 $analog_inputs

# Analog controls are static for many cycles and feed switches, mirrors and the counter's
# synchroniser, so half a period bounds their skew across each bus
set_output_delay {*}$outside -max 5.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# rst_n is asserted at any time and its release passes a two-stage synchroniser, so only
# its wire to the synchroniser is bounded, in place of the recovery check
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
