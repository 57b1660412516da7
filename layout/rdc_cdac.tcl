# ==============================================================================
# rdc_cdac.tcl : drawn core, C_S and binary array with switches
# ==============================================================================

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

set unit_um      2.0
set out_dir      build/layout
set cell_name    rdc_cdac

set cap_gap      1.2
set ring_strap   0.6
set top_strap    0.8
set guard_half   1.0
set guard_space  1.0
set slot_pitch   0.48
set track_width  0.14
set wide_width   0.3
set lining_height 0.22
set trunk_pitch  0.8
set trunk_width  0.32
set bus_pitch    0.7
set bus_width    0.32
set supply_pitch 0.8
set supply_width 0.4
set device_pitch 2.4
set well_pitch   3.6

# Array map, top row first, with the column nearest the axis on the left.
# Digits are bits and d is the dummy. Bit 7 is a checkerboard, bits 6 to 1
# are point-symmetric about the block centre, and bit 0 and the dummy sit
# diagonally beside it. Every row holds five bits, one track each.
set array_map {
    7675747673767576
    5767376767475767
    7673757674767576
    4767576727675767
    7675737674767576
    5767476727676757
    7675767174767576
    6757476707675767
    7675767d76747576
    6757674717675767
    7576767276747675
    6757674767375767
    7675767276757674
    6757674767573767
    7675747676737675
    6757673767475767
}

# plate order in the switch row, from the axis outward
set plates {dummy 0 1 2 3 4 5 6 7}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Paint in the frame of one side: side 1 is the array (x > 0), side -1 is
# C_S, drawn as the mirror image about the axis x = 0.
proc put {side layer x1 y1 x2 y2} {
    if {$side < 0} {
        set t $x1
        set x1 [expr {-$x2}]
        set x2 [expr {-$t}]
    }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc put_centred {side layer x y width height} {
    put $side $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc via1_at {side x y} {
    put_centred $side m1 $x $y 0.26 0.38
    put_centred $side m2 $x $y 0.38 0.26
    put_centred $side via1 $x $y 0.26 0.26
}

proc stack_m4_m2 {side x y} {
    put_centred $side m4 $x $y 0.6 0.6
    put_centred $side m3 $x $y 0.6 0.6
    put_centred $side m2 $x $y 0.6 0.6
    put_centred $side via3 $x $y 0.32 0.32
    put_centred $side via2 $x $y 0.28 0.28
}

proc well_tap {side x y} {
    put_centred $side nsd $x $y 0.5 0.5
    put_centred $side nsc $x $y 0.17 0.17
    put_centred $side li $x $y 0.45 0.45
    put_centred $side mcon $x $y 0.17 0.17
    put_centred $side m1 $x $y 0.38 0.38
    via1_at $side $x $y
}

proc place {def side x y} {
    box position [grid [expr {$side * $x}]]um [grid $y]um
    if {$side < 0} {
        return [getcell $def h child 0 0]
    }
    return [getcell $def child 0 0]
}

# bounding box of one layer's paint inside a probe box of a generated cell
proc measure {def layer x1 y1 x2 y2} {
    load $def
    select clear
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select area $layer
    set found [select bbox]
    select clear
    if {[lindex $found 2] - [lindex $found 0] < 0.01} {
        error "no $layer in $def inside $x1 $y1 $x2 $y2"
    }
    return $found
}

proc make_port {side name layer x y index} {
    set x [grid [expr {$side * $x}]]
    set y [grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

drc off
units microns
load $cell_name

proc generate {kind name args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name \
        {*}[dict replace [sky130::sky130_fd_pr__${kind}_defaults] {*}$args]
    set def [instance list celldef $name]
    select cell $name
    delete
    return $def
}

set unit_def [generate cap_mim_m3_1 unit_probe w $unit_um l $unit_um]

# The top gate contact is left off, so source and drain leave upward on
# metal1 and the gate downward. The left guard ring side carries metal1 for
# the tap's supply.
set mos_options {nf 1 topc 0 botc 1 viagl 100}
set nmos_min_def [generate nfet_01v8 nmos_min_probe w 0.42 l 0.15 {*}$mos_options]
set nmos_top_def [generate nfet_01v8 nmos_top_probe w 1 l 0.15 {*}$mos_options]
set pmos_min_def [generate pfet_01v8 pmos_min_probe w 0.42 l 0.15 {*}$mos_options]
set pmos_top_def [generate pfet_01v8 pmos_top_probe w 1 l 0.15 {*}$mos_options]

# ------------------------------------------------------------------------------
# Unit geometry
# ------------------------------------------------------------------------------

lassign [measure $unit_def m3     -50 -50 50 50] m3_x1 m3_y1 m3_x2 m3_y2
lassign [measure $unit_def mimcap -50 -50 50 50] cap_x1 cap_y1 cap_x2 cap_y2
lassign [measure $unit_def mimcc  -50 -50 50 50] cc_x1 cc_y1 cc_x2 cc_y2
lassign [measure $unit_def via3   -50 -50 50 50] v3_x1 v3_y1 v3_x2 v3_y2

set pitch_x [expr {$m3_x2 - $m3_x1 + $cap_gap}]
set pitch_y [expr {$m3_y2 - $m3_y1 + $cap_gap}]
set top_x   [expr {($cc_x1 + $cc_x2) / 2.0}]
set drop_x  [expr {($cap_x2 + $v3_x1) / 2.0}]
lassign [measure $unit_def m4 [expr {($v3_x1 + $v3_x2) / 2.0}] -0.005 50 0.005] - - pad_x2 -

# Probes are thin lines, because select area clips to the box: a strip's
# width is read across it and its top along it.
proc strip {def x_from x_to} {
    lassign [measure $def m1 $x_from 0.04 $x_to 0.06] x1 - x2 -
    set xc [expr {($x1 + $x2) / 2.0}]
    lassign [measure $def m1 [expr {$xc - 0.005}] 0 [expr {$xc + 0.005}] 3] - - - y2
    return [list $x1 0 $x2 $y2]
}
foreach def [list $nmos_min_def $nmos_top_def $pmos_min_def $pmos_top_def] {
    load $def
    select top cell
    set device($def,box)    [box values]
    set device($def,tap)    [strip $def -3 -0.5]
    set device($def,source) [strip $def -0.5 -0.05]
    set device($def,drain)  [strip $def 0.05 0.5]
    lassign [measure $def m1 -0.005 -3 0.005 -0.05] - y1 - y2
    set device($def,gate)   [list -0.1 $y1 0.1 [expr {($y1 + $y2) / 2.0}]]
}
# Selecting the top cell after the reload makes it the edit cell again;
# without it the first instances land in the last probed device.
load $cell_name
select top cell

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Columns 0 and 17 and rows 0 and 17 are the dummy ring, column 0 faces the
# axis and row 0 faces the switch row.

proc unit_x {i} {
    global guard_half guard_space m3_x1 pitch_x
    return [expr {$guard_half + $guard_space - $m3_x1 + $i * $pitch_x}]
}
proc unit_y {j} {
    global pitch_y
    return [expr {$j * $pitch_y}]
}
proc ring {i j} {
    return [expr {$i == 0 || $i == 17 || $j == 0 || $j == 17}]
}

set exit_x    [expr {(([unit_x 0] + $pad_x2) + ([unit_x 1] + $cc_x1)) / 2.0}]
set gap_y     [expr {[unit_y 0] + $m3_y2 + $cap_gap / 2.0}]
set block_y1  [expr {[unit_y 0] + $m3_y1}]
set block_y2  [expr {[unit_y 17] + $m3_y2}]
set join_y    [expr {$block_y1 - 1.6}]
set trunk_x0  [expr {[unit_x 17] + $m3_x2 + 1.0}]

for {set k 0} {$k < 9} {incr k} {
    set plate_y($k) [expr {$join_y - 1.2 - $k * $bus_pitch}]
    set trunk_x($k) [expr {$trunk_x0 + $k * $trunk_pitch}]
}
set supply_top [expr {$plate_y(8) - 1.0}]
foreach {net n} {VDDA 0 SEN 1 REF 2 VSSA 3} {
    set supply_y($net) [expr {$supply_top - $n * $supply_pitch}]
}

set device_top 0
set device_bottom 0
foreach def [list $nmos_min_def $nmos_top_def $pmos_min_def $pmos_top_def] {
    set device_top    [expr {max($device_top, [lindex $device($def,box) 3])}]
    set device_bottom [expr {min($device_bottom, [lindex $device($def,box) 1])}]
}
set device_y [expr {$supply_y(VSSA) - 0.6 - $device_top}]
set gate_top [expr {$device_y + $device_bottom - 0.8}]
foreach {net n} {TOP_ON 0 TOP_OFF 1 SEN_ON 2} {
    set gate_y($net) [expr {$gate_top - $n * $supply_pitch}]
}
set label_y [expr {$gate_y(SEN_ON) - 0.8}]

# ------------------------------------------------------------------------------
# Map check
# ------------------------------------------------------------------------------

set rows [lreverse $array_map]
foreach bit {7 6 5 4 3 2 1 0 d} { set count($bit) 0; set sum_x($bit) 0; set sum_y($bit) 0 }
for {set r 0} {$r < 16} {incr r} {
    for {set c 0} {$c < 16} {incr c} {
        set bit [string index [lindex $rows $r] $c]
        incr count($bit)
        incr sum_x($bit) $c
        incr sum_y($bit) $r
    }
}
foreach {bit units} {7 128 6 64 5 32 4 16 3 8 2 4 1 2 0 1 d 1} {
    if {$count($bit) != $units} { error "map: bit $bit has $count($bit) units" }
    if {$units > 1 && ($sum_x($bit) * 2 != 15 * $units || $sum_y($bit) * 2 != 15 * $units)} {
        error "map: bit $bit is not centred"
    }
}

# one track slot a row for each bit present, smallest y for bit 7
proc slot_of {bit} {
    if {[string is digit $bit] && $bit >= 4} { return [expr {7 - $bit}] }
    return 4
}
proc slot_y {j slot} {
    global slot_pitch
    return [expr {[unit_y $j] + ($slot - 2) * $slot_pitch}]
}
proc plate_index {bit} {
    if {$bit eq "d"} { return 0 }
    return [expr {$bit + 1}]
}

# ------------------------------------------------------------------------------
# Capacitor blocks
# ------------------------------------------------------------------------------

foreach side {1 -1} {
    for {set i 0} {$i < 18} {incr i} {
        for {set j 0} {$j < 18} {incr j} {
            place $unit_def $side [unit_x $i] [unit_y $j]
        }
    }

    # ring plates, the far column apart from the corners
    for {set i 0} {$i < 18} {incr i} {
        for {set j 0} {$j < 18} {incr j} {
            if {![ring $i $j]} continue
            set x [unit_x $i]
            set y [unit_y $j]
            put $side m4 [expr {$x + $cc_x1}] [expr {$y - $ring_strap / 2}] \
                [expr {$x + $pad_x2}] [expr {$y + $ring_strap / 2}]
            if {($j == 0 || $j == 17) && $i < 17} {
                put $side m3 [expr {$x + $m3_x2 - 0.01}] [expr {$y + $m3_y1}] \
                    [expr {[unit_x [expr {$i + 1}]] + $m3_x1 + 0.01}] [expr {$y + $m3_y2}]
            }
            if {($i == 0 || ($i == 17 && $j > 0 && $j < 16)) && $j < 17} {
                put $side m3 [expr {$x + $m3_x1}] [expr {$y + $m3_y2 - 0.01}] \
                    [expr {$x + $m3_x2}] [expr {[unit_y [expr {$j + 1}]] + $m3_y1 + 0.01}]
            }
        }
    }

    # ring to guard
    for {set j 0} {$j < 18} {incr j} {
        set y [unit_y $j]
        put $side m4 [expr {$guard_half - 0.1}] [expr {$y - $ring_strap / 2}] \
            [expr {[unit_x 0] + $cc_x1 + 0.1}] [expr {$y + $ring_strap / 2}]
    }

    # Each gap between rows is lined on metal2. The straps of A and X cross
    # the gaps with no metal3 under them and would otherwise couple to the
    # outer tracks of both rows. The lining stops short of the row above, and
    # with the wider tracks of bits 7 and 6 that opening gives those bits the
    # X coupling per unit that the smaller bits pick up where their tracks
    # cross the column gaps.
    #
    # The edges of the bottom plates beside a gap couple to its lining.
    # Under the array the lining is tied to the far ring column, on the SEN
    # well, so that this coupling draws no charge from SEN when the plates
    # return to it (Design failures, section 15); the lining beside the ring
    # row, whose plates are VSSA, stays on the axis column. Under C_S every
    # lining is tied to the axis column, VSSA, like the well there.
    for {set j 0} {$j < 16} {incr j} {
        set y1 [expr {[unit_y $j] + $m3_y2 + 0.04}]
        set y2 [expr {$y1 + $lining_height}]
        set yc [expr {($y1 + $y2) / 2.0}]
        put $side m2 [expr {[unit_x 0] - 0.3}] $y1 [expr {[unit_x 16] + $m3_x2 + 0.6}] $y2
        if {$side > 0 && $j > 0} {
            set x [unit_x 17]
            set y [expr {$y1 + 0.18}]
            put $side m2 [unit_x 16] $y1 [expr {$x + 0.3}] $y2
            put_centred $side m2 $x $y 0.6 0.36
            # gaps 4 and 12 hold the well taps, whose pad the lining meets
            if {$j != 4 && $j != 12} {
                put_centred $side via2 $x $y 0.28 0.28
            }
        } else {
            put_centred $side m2 [unit_x 0] $yc 0.6 0.6
            put_centred $side via2 [unit_x 0] $yc 0.28 0.28
        }
    }

    # top plate, one strap a column joined in the gap above the ring row
    for {set i 1} {$i < 17} {incr i} {
        set x [expr {[unit_x $i] + $top_x}]
        put $side m4 [expr {$x - $top_strap / 2}] [expr {$gap_y - 0.3}] \
            [expr {$x + $top_strap / 2}] [expr {[unit_y 16] + $cc_y2}]
    }
    put $side m4 [expr {$exit_x - 0.3}] [expr {$gap_y - 0.3}] \
        [expr {[unit_x 16] + $top_x + $top_strap / 2}] [expr {$gap_y + 0.3}]
    put $side m4 [expr {$exit_x - 0.3}] [expr {$join_y - 0.3}] \
        [expr {$exit_x + 0.3}] [expr {$gap_y + 0.3}]
    stack_m4_m2 $side $exit_x $join_y

    # bottom plate tracks
    for {set j 1} {$j < 17} {incr j} {
        set row [lindex $rows [expr {$j - 1}]]
        array unset first
        for {set i 1} {$i < 17} {incr i} {
            set bit [string index $row [expr {$i - 1}]]
            set slot [slot_of $bit]
            set y [slot_y $j $slot]
            set x [expr {[unit_x $i] + $drop_x}]
            put_centred $side m2 $x $y 0.46 0.28
            put_centred $side via2 $x $y 0.28 0.28
            if {![info exists first($slot)]} {
                set first($slot) $x
                set track_bit($slot) $bit
            }
        }
        foreach slot [array names first] {
            set k [plate_index $track_bit($slot)]
            set y [slot_y $j $slot]
            set width [expr {$track_bit($slot) in {7 6} ? $wide_width : $track_width}]
            put $side m2 [expr {$first($slot) - 0.23}] [expr {$y - $width / 2}] \
                [expr {$trunk_x($k) + 0.2}] [expr {$y + $width / 2}]
            via1_at $side $trunk_x($k) $y
            if {![info exists trunk_top($side,$k)] || $y > $trunk_top($side,$k)} {
                set trunk_top($side,$k) $y
            }
        }
    }
    for {set k 0} {$k < 9} {incr k} {
        put $side m1 [expr {$trunk_x($k) - $trunk_width / 2}] [expr {$plate_y($k) - 0.2}] \
            [expr {$trunk_x($k) + $trunk_width / 2}] [expr {$trunk_top($side,$k) + 0.2}]
        via1_at $side $trunk_x($k) $plate_y($k)
    }
}

# ------------------------------------------------------------------------------
# Guard between the blocks
# ------------------------------------------------------------------------------

put 1 m4 [expr {-$guard_half}] [expr {$join_y - 0.3}] $guard_half $block_y2
stack_m4_m2 1 0 $join_y
via1_at 1 0 $join_y
put 1 m1 -0.2 [expr {$supply_y(VSSA) - 0.2}] 0.2 [expr {$join_y + 0.2}]
via1_at 1 0 $supply_y(VSSA)

# ------------------------------------------------------------------------------
# Wells under the blocks
# ------------------------------------------------------------------------------
# The array's bottom plates, tracks, trunks and buses lie over an n-well on
# SEN, where they would otherwise load the substrate. Every plate returns to
# SEN when tracking starts, so this coupling draws no charge from SEN then.
# The well under C_S is on VSSA instead, because b returns from VSSA to REF
# just before tracking and would kick SEN. Both wells are drawn alike, so A
# and X keep equal parasitics. The far ring column is tied to its well,
# because every track passes under it.

set well_x1    1.0
set well_x2    [expr {$trunk_x(8) + 0.8}]
set well_y1    [expr {$plate_y(8) - 0.8}]
set well_y2    [expr {$block_y2 + 0.8}]
set well_tap_x [expr {($trunk_x(0) + [unit_x 16]) / 2.0}]

foreach {side net} {1 SEN -1 VSSA} {
    put $side nwell $well_x1 $well_y1 $well_x2 $well_y2
    put $side nwell [expr {$well_tap_x - 0.6}] [expr {$supply_y($net) - 0.6}] \
        [expr {$well_tap_x + 0.6}] $well_y1
    well_tap $side $well_tap_x $supply_y($net)

    foreach j {4 12} {
        set x [unit_x 17]
        set y [expr {[unit_y $j] + $pitch_y / 2.0}]
        well_tap $side $x $y
        put_centred $side m2 $x $y 0.6 0.6
        put_centred $side via2 $x $y 0.28 0.28
    }
}

# ------------------------------------------------------------------------------
# Switch row
# ------------------------------------------------------------------------------

set supply_span(VDDA) {}
set supply_span(SEN)  [list $well_tap_x]
set supply_span(REF)  {}
set supply_span(VSSA) [list 0 [expr {-$well_tap_x}]]
set gate_span(TOP_ON)  {}
set gate_span(TOP_OFF) {}
set gate_span(SEN_ON)  {}

# Draws one switch: its tap side to the well supply, its source to a supply
# bus, its drain up to the given levels, its gate to a bus or a port label.
proc draw_switch {def side x tap source drain_levels gate} {
    global device device_y supply_y gate_y label_y supply_span gate_span
    global port_list
    place $def $side $x $device_y

    foreach {terminal net} [list tap $tap source $source] {
        lassign $device($def,$terminal) x1 y1 x2 y2
        set xc [expr {$x + ($x1 + $x2) / 2.0}]
        put $side m1 [expr {$x + $x1}] [expr {$device_y + $y1}] [expr {$x + $x2}] \
            [expr {$supply_y($net) + 0.19}]
        via1_at $side $xc $supply_y($net)
        lappend supply_span($net) [expr {$side * $xc}]
    }

    lassign $device($def,drain) x1 y1 x2 y2
    set xc [expr {$x + ($x1 + $x2) / 2.0}]
    set top [tcl::mathfunc::max {*}$drain_levels]
    put $side m1 [expr {$x + $x1}] [expr {$device_y + $y1}] [expr {$x + $x2}] [expr {$top + 0.19}]
    foreach level $drain_levels { via1_at $side $xc $level }

    lassign $device($def,gate) x1 y1 x2 y2
    set xc [expr {$x + ($x1 + $x2) / 2.0}]
    if {[info exists gate_y($gate)]} {
        put $side m1 [expr {$x + $x1}] [expr {$gate_y($gate) - 0.19}] [expr {$x + $x2}] [expr {$device_y + $y2}]
        via1_at $side $xc $gate_y($gate)
        lappend gate_span($gate) [expr {$side * $xc}]
    } else {
        put $side m1 [expr {$x + $x1}] [expr {$label_y - 0.3}] [expr {$x + $x2}] [expr {$device_y + $y2}]
        lappend port_list [list $side $gate m1 $xc $label_y]
    }
    return $xc
}

set port_list {}

# top-plate transmission gates, mirror images on both sides
set top_n_x [expr {$exit_x - 1.6}]
set top_p_x [expr {$top_n_x + $well_pitch}]
foreach side {1 -1} {
    draw_switch $nmos_top_def $side $top_n_x VSSA SEN [list $join_y] TOP_ON
    draw_switch $pmos_top_def $side $top_p_x VDDA SEN [list $join_y] TOP_OFF
    set xs [list $exit_x [expr {$top_n_x + [lindex $device($nmos_top_def,drain) 0]}] \
                [expr {$top_p_x + [lindex $device($pmos_top_def,drain) 2]}]]
    put $side m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$join_y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$join_y + 0.16}]
}

# plate switches under the array, sen, ref, vss for each plate
set group_x0 [expr {$top_p_x + $well_pitch}]
set group_pitch [expr {3 * $device_pitch + 0.6}]
for {set k 0} {$k < 9} {incr k} {
    set name [lindex $plates $k]
    if {$name eq "dummy"} { set suffix _DUM } else { set suffix $name }
    set x [expr {$group_x0 + $k * $group_pitch}]
    set drains {}
    lappend drains [draw_switch $nmos_min_def 1 $x VSSA SEN [list $plate_y($k)] SEN_ON]
    lappend drains [draw_switch $nmos_min_def 1 [expr {$x + $device_pitch}] VSSA REF [list $plate_y($k)] REF_ON$suffix]
    lappend drains [draw_switch $nmos_min_def 1 [expr {$x + 2 * $device_pitch}] VSSA VSSA [list $plate_y($k)] VSS_ON$suffix]
    put 1 m2 [expr {[lindex $drains 0] - 0.2}] [expr {$plate_y($k) - $bus_width / 2}] \
        [expr {$trunk_x($k) + 0.2}] [expr {$plate_y($k) + $bus_width / 2}]
}

# bottom-plate switches of C_S, each drain on every level of b
set levels {}
for {set k 0} {$k < 9} {incr k} { lappend levels $plate_y($k) }
set x $group_x0
set drains {}
lappend drains [draw_switch $nmos_min_def -1 $x VSSA VSSA $levels B_VSS_ON]
lappend drains [draw_switch $nmos_min_def -1 [expr {$x + $device_pitch}] VSSA REF $levels B_REF_ON]
lappend drains [draw_switch $pmos_min_def -1 [expr {$x + $device_pitch + $well_pitch}] VDDA REF $levels B_REF_OFF]
for {set k 0} {$k < 9} {incr k} {
    put -1 m2 [expr {[lindex $drains 0] - 0.2}] [expr {$plate_y($k) - $bus_width / 2}] \
        [expr {$trunk_x($k) + 0.2}] [expr {$plate_y($k) + $bus_width / 2}]
}

# ------------------------------------------------------------------------------
# Buses
# ------------------------------------------------------------------------------

# Supply buses reach equally far on both sides, so that the drains of S_A
# and S_X cross the same buses.
foreach net {VDDA SEN REF VSSA} {
    set reach 0
    foreach x $supply_span($net) { set reach [expr {max($reach, abs($x))}] }
    set x1 [expr {-$reach - 1.0}]
    set x2 [expr {$reach + 1.0}]
    put 1 m2 $x1 [expr {$supply_y($net) - $supply_width / 2}] $x2 [expr {$supply_y($net) + $supply_width / 2}]
    set supply_x1($net) $x1
}
foreach net {TOP_ON TOP_OFF SEN_ON} {
    set x1 [expr {[tcl::mathfunc::min {*}$gate_span($net)] - 1.0}]
    set x2 [expr {[tcl::mathfunc::max {*}$gate_span($net)] + 1.0}]
    put 1 m2 $x1 [expr {$gate_y($net) - $supply_width / 2}] $x2 [expr {$gate_y($net) + $supply_width / 2}]
    set gate_x1($net) $x1
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 1
foreach net {VDDA VSSA SEN REF} {
    make_port 1 $net m2 [expr {$supply_x1($net) + 0.3}] $supply_y($net) $index
    incr index
}
make_port -1 A m4 $exit_x [expr {$join_y + 0.6}] $index
incr index
make_port 1 X m4 $exit_x [expr {$join_y + 0.6}] $index
incr index

set order {TOP_ON TOP_OFF B_REF_ON B_REF_OFF B_VSS_ON SEN_ON
           REF_ON7 REF_ON6 REF_ON5 REF_ON4 REF_ON3 REF_ON2 REF_ON1 REF_ON0 REF_ON_DUM
           VSS_ON7 VSS_ON6 VSS_ON5 VSS_ON4 VSS_ON3 VSS_ON2 VSS_ON1 VSS_ON0 VSS_ON_DUM}
foreach net $order {
    if {[info exists gate_x1($net)]} {
        make_port 1 $net m2 [expr {$gate_x1($net) + 0.3}] $gate_y($net) $index
    } else {
        foreach entry $port_list {
            lassign $entry side name layer x y
            if {$name eq $net} { make_port $side $name $layer $x $y $index }
        }
    }
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "rdc_cdac: [box values] um"
file mkdir $out_dir
gds write $out_dir/$cell_name.gds
quit -noprompt
