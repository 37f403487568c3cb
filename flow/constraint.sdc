current_design detector_ctrl

source /opt/signoff/sdc.tcl

# CLOCK
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [get_ports {fire ref1_en ref2_en}]         ;# macro gates and the run across it
set_load 0.010 [get_ports {pf1[*] alarm pass ready}]

# PORT BUDGETS
# Budgets count from the mean clock arrival at our registers, because the
# host and the macro sit on the same clock tree as this block.
set outside [at_mean_arrival clk]

set host_inputs [get_ports {cal_req det_req stored_b[*] stored_valid}]
set_input_delay {*}$outside -max 2.0 $host_inputs
set_input_delay {*}$outside -min 0.2 $host_inputs

# The chain latches are settled 8 ns before the capturing edge and are
# cleared by the falling bench edge 1 ns after it.
set chain_inputs [get_ports {q[*] done}]
set_input_delay {*}$outside -max 2.0 $chain_inputs
set_input_delay {*}$outside -min 1.0 $chain_inputs

# The bench edge rises 2 ns after the opening edge and comes back through
# the gate and a buffer. It falls together with the chain clear.
set_input_delay {*}$outside -max 3.0 [get_ports edge_seen]
set_input_delay {*}$outside -min 1.0 [get_ports edge_seen]

# The user releases reset on a falling clock edge, half a cycle before the
# first rising edge, so recovery and removal count from the fall.
set_input_delay {*}$outside -clock_fall -max 2.0 [get_ports rst_n]
set_input_delay {*}$outside -clock_fall -min 0.2 [get_ports rst_n]

# The bench edge rises 2 ns after the opening edge, and the gate and the
# reference switches must have settled by then.
set macro_outputs [get_ports {fire ref1_en ref2_en}]
set_output_delay {*}$outside -max 8.0 $macro_outputs
set_output_delay {*}$outside -min 0.0 $macro_outputs

set host_outputs [get_ports {pf1[*] alarm pass ready}]
set_output_delay {*}$outside -max 2.0 $host_outputs
set_output_delay {*}$outside -min 0.0 $host_outputs
