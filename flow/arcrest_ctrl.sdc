# Arcrest test controller constraints

source /opt/signoff/sdc.tcl

# Tester clock, 50 MHz
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# On-chip variation on cells and nets
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Tester ports, driven and sampled on clk. Once the tree is built, their
# delays count from the registers' mean clock arrival.
set outside [at_mean_arrival clk]
set tester_inputs [get_ports {rst_n test_en start tsel[*]}]
set_input_delay {*}$outside -max 4.0 $tester_inputs
set_input_delay {*}$outside -min 1.0 $tester_inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# READY and EN_REQ change without the tester clock, which only carries their
# bounds. Without it check_setup reports them as unclocked inputs.
set async_inputs [get_ports {ready en_req}]
set_input_delay 0.0 -clock clk $async_inputs

# READY enters the two-flop synchroniser, so only its wire to the first stage
# is bounded and its hold is not checked
set_max_delay 2.0 -ignore_clock_latency -from [get_ports ready]
set_false_path -hold -from [get_ports ready]

# EN_REQ reaches BGR_EN through gates alone in product mode. The path is
# bounded, less the output delay of BGR_EN, and its hold is not checked.
set_max_delay 10.0 -from [get_ports en_req] -to [get_ports bgr_en]
set_false_path -hold -from [get_ports en_req]
