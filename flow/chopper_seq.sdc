set period 195.3125
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set inputs [get_ports {rst_n rate[0] rate[1]}]
set outputs [get_ports {chop int_reset}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# PORT BUDGETS
# The budgets count from the registers' mean clock arrival once the tree is
# built, and from the ideal clock before it.
if {![info exists ::clock_tree_built]} { set ::clock_tree_built 0 }
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# rate and rst_n are budgeted as outputs of logic on the modulator clock,
# settled within a fifth of a cycle.
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# The clock generator uses chop and int_reset from phi2 on, so they must be
# settled before the falling edge.
set_output_delay {*}$outside -max [expr {0.5 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
