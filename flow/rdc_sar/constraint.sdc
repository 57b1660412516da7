# ==============================================================================
# constraint.sdc : timing constraints of the SAR logic
# ==============================================================================

current_design rdc_sar

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 2000.0

create_clock -name clk -period $period [get_ports clk]

# ------------------------------------------------------------------------------
# Comparator strobe
# ------------------------------------------------------------------------------

# clk is CLK_SAR, which follows the strobe on CLK's rise by t_d, and COMP only
# moves once the latch has decided after that rise. COMP is therefore launched
# by a virtual clock that leads clk by the shortest t_d, so the time left
# between the slowest decision and the SAR's edge is what gets timed.
set sar_clock_delay_min 75.0    ;# t_d,min from CLK's rise to CLK_SAR, 81 ns at sf
set comp_decision_max   20.0    ;# slowest decision plus the COMP path, 8 ns at ss
set comp_decision_min   0.0     ;# fastest decision

set strobe_rise [expr {$period - $sar_clock_delay_min}]
create_clock -name strobe -period $period \
    -waveform [list $strobe_rise [expr {$strobe_rise + 0.5 * $period}]]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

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

# comp counts from the strobe instead. It stays out of this list because
# OpenSTA can't give a second clock to an input whose delay has a reference pin.
set inputs {}
foreach port [all_inputs -no_clocks] {
    if {[get_full_name $port] ne "comp"} { lappend inputs $port }
}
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

# ------------------------------------------------------------------------------
# Comparator output
# ------------------------------------------------------------------------------

set_input_delay -clock strobe -max $comp_decision_max [get_ports comp]
set_input_delay -clock strobe -min $comp_decision_min [get_ports comp]
