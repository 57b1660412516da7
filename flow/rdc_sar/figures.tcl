# ==============================================================================
# figures.tcl : slack and violations of the routed SAR logic
# ==============================================================================

proc required {path} {
    if {![file exists $path]} { error "missing $path" }
    return $path
}

proc finite {name value} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "$name could not be read (got '$value')"
    }
    return $value
}

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set spef    [required $results/6_final.spef]

# ------------------------------------------------------------------------------
# Routed design at both corners
# ------------------------------------------------------------------------------

read_db [required $results/6_final.odb]
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
    read_spef -corner $corner $spef
}

# The SDC sets port loads, and a load set after the SPEF is timed wrongly
# until the SPEF is read again.
set ::clock_tree_built 1
read_sdc [required $::env(RDC_SAR_SDC)]
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $spef
}

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

set setup {}
set hold  {}
foreach corner $::env(CORNERS) {
    set late  [finite "setup slack at $corner" [worst_slack -max -corner $corner]]
    set early [finite "hold slack at $corner" [worst_slack -min -corner $corner]]
    puts [format "corner %-5s setup %.4f ns  hold %.4f ns" $corner $late $early]
    lappend setup $late
    lappend hold  $early
}

# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

# Detailed routing leaves its last iteration's violations in the report, one
# "violation type" line each, and an empty file when it is clean.
set file [open [required $reports/5_route_drc.rpt]]
set text [read $file]
close $file
set drc [regexp -all -line {^\s*violation type:} $text]
if {$drc == 0 && [string trim $text] ne ""} {
    error "5_route_drc.rpt holds no violation that could be read"
}

set antennas [check_antennas -report_file $reports/figures_antennas.log]
finite "antenna violations" $antennas

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set figures [open $::env(FIGURES_FILE) w]
puts $figures [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts $figures [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts $figures "violations = [expr {$drc + $antennas}]"
close $figures
