# ==============================================================================
# constraint.sdc : timing constraints of the SAR logic
# ==============================================================================

current_design rdc_sar

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 2000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ------------------------------------------------------------------------------
# Port environment
# ------------------------------------------------------------------------------

# Kit cells around the logic in rdc_top: buffers from the pins drive its
# inputs, and its outputs drive the buffers of the switch lines and pins.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 [get_ports {rst_n start comp}]

set receivers [dict create \
    sky130_fd_sc_hd__inv_2 [get_ports trk_n] \
    sky130_fd_sc_hd__buf_2 [get_ports {hold fold dac[*] dum}] \
    sky130_fd_sc_hd__buf_1 [get_ports {done code[*]}]]

# Receiving pin at its largest over the loaded libraries, plus 5 fF of wire
dict for {cell ports} $receivers {
    set pins [get_lib_pins -quiet */$cell/A]
    if {[llength $pins] == 0} { error "no Liberty pin $cell/A" }
    set largest 0.0
    foreach pin $pins {
        set largest [expr {max($largest, [get_property $pin capacitance])}]
    }
    set_load [expr {$largest + 0.005}] $ports
}

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

# Inputs arrive through pad buffers and outputs drive the switch buffers beside
# the array, all on this die, so a few nanoseconds of wire and buffer would
# cover them. Late budgets of 5 % and early ones of 1 % (0 for outputs) of the
# period leave ample room and still catch a path that wastes the cycle.
# Budgets count from the mean clock arrival at the registers once the tree is
# built, so the flow must read this file again after clock tree synthesis.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max [expr {0.05 * $period}] $inputs
set_input_delay  {*}$outside -min [expr {0.01 * $period}] $inputs
set_output_delay {*}$outside -max [expr {0.05 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
