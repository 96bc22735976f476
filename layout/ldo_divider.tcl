# ---------------------------------------------------------------------------
# ldo_divider.tcl  layout of the trimmed feedback divider
# ---------------------------------------------------------------------------

set here     [file dirname [file normalize [info script]]]
set gds_file [file join $here .. build gds ldo_divider.gds]
file mkdir [file dirname $gds_file]
source [file join $here lib drawing.tcl]
source [file join $here lib rows.tcl]

# ---------------------------------------------------------------------------
# Devices from the kit's generators
# ---------------------------------------------------------------------------

# One row of the string, 101 units and a dummy at each end, all one way up.
# Units of 2 um by 7.5 um, about 1 kOhm, as in the schematic.
set columns  103
set row_cell [magic::gencell_makecell sg13g2::rppd w 2 l 7.5 nx $columns m 1 \
    bar 0 guard 0 vias 0]

# switch, 5 um for a mux pole above 80 MHz
set switch_cell [finger_cell sg13_hv_nmos 5 0.45 bottom]
# pin pull-down, twenty times the pull-up's 0.5 uA from a 1.08 V pin
set pull_down   [finger_cell sg13_hv_nmos 1 1 bottom]
# inverter NMOS, minimum hv length
set nmos_logic  [finger_cell sg13_hv_nmos 1 0.45 bottom]
# VBP pull-up, a fifth of the 10 um VBP diode in ldo_bias
set pull_up     [finger_cell sg13_hv_pmos 2 1 top]
# inverter PMOS, twice the NMOS width for the weaker holes
set pmos_logic  [finger_cell sg13_hv_pmos 2 0.45 top]

cellname create ldo_divider
load ldo_divider

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Resistor rows, with 0.6 um metal gaps for the wide-line spacing
set pitch         2.48
set row_b         0.0
set row_a         11.5
set head          3.95
set strap         1.5

# Substrate ring, whose bottom side is the top tie of the mux band
set ring_left     -2.2
set ring_right    [expr {($columns - 1) * $pitch + 2.2}]
set ring_bottom   -6.65
set ring_top      18.15

# Mux band and routing channel
set mux_y         -10.0
set mux_tie       -13.9
set track_top     -14.9
set track_pitch   0.6
set bottom_edge   -29.5

# Level shifters, under the left end of the string
set nmos_y        -7.9
set pmos_y        -11.1
set ntap_y        -13.0
set shifter_x     2.0
set shifter_pitch 7.5
set device_pitch  2.5

proc column_x {column} {
    global pitch
    return [expr {$column * $pitch}]
}

# ---------------------------------------------------------------------------
# Resistor string
# ---------------------------------------------------------------------------

place $row_cell [expr {($columns - 1) * $pitch / 2.0}] $row_b
place $row_cell [expr {($columns - 1) * $pitch / 2.0}] $row_a

# Elements from VSS up, as in cells/ldo_divider.spice. 1 is a unit in
# series and n is n units in parallel. They form the coarse lower leg, the
# fifteen tap steps and the coarse upper leg.
set elements [concat [lrepeat 14 1] 3 \
    {11 11 11 10 10 11 10 10 9 10 10 9 9 10 9} [lrepeat 29 1] 6]
set row_b_elements 23

# Row B runs right from column 1 and row A returns from column 101, so the
# two coarse legs, which set the main ratio, lie at the left end together.
set element_row   {}
set element_first {}
set element_last  {}
set column 1
for {set e 0} {$e < [llength $elements]} {incr e} {
    set count [lindex $elements $e]
    if {$e < $row_b_elements} {
        lappend element_row B
        lappend element_first $column
        lappend element_last [expr {$column + $count - 1}]
        incr column $count
    } else {
        if {$e == $row_b_elements} {set column [expr {$columns - 2}]}
        lappend element_row A
        lappend element_first [expr {$column - $count + 1}]
        lappend element_last $column
        incr column -$count
    }
}

# Strap over the heads of columns first to last, on the inner heads (those
# facing the other row) or the outer ones
proc strap_box {row first last side} {
    global pitch head strap row_a row_b
    set centre [expr {$row eq "A" ? $row_a : $row_b}]
    set up [expr {($row eq "A") == ($side eq "outer")}]
    set x1 [expr {$first * $pitch - 0.98}]
    set x2 [expr {$last * $pitch + 0.98}]
    if {$up} {
        return [list $x1 [expr {$centre + $head}] $x2 [expr {$centre + $head + $strap}]]
    }
    return [list $x1 [expr {$centre - $head - $strap}] $x2 [expr {$centre - $head}]]
}

# Node n joins element n and element n + 1. Odd nodes lie on the inner
# heads and even nodes on the outer ones, so the sides alternate.
set last_node  [llength $elements]
set node_boxes [dict create]
for {set node 0} {$node <= $last_node} {incr node} {
    set side [expr {$node % 2 ? "inner" : "outer"}]
    set boxes {}
    foreach row {B A} {
        set first {}
        set last  {}
        foreach e [list [expr {$node - 1}] $node] {
            if {$e < 0 || $e >= $last_node || [lindex $element_row $e] ne $row} continue
            lappend first [lindex $element_first $e]
            lappend last  [lindex $element_last $e]
        }
        if {![llength $first]} continue
        set strap_rect [strap_box $row [tcl::mathfunc::min {*}$first] \
            [tcl::mathfunc::max {*}$last] $side]
        rect m1 {*}$strap_rect
        lappend boxes $strap_rect
    }
    dict set node_boxes $node $boxes
}

# Turn node, row B's inner strap to row A's, clear of the neighbouring straps
lassign [dict get $node_boxes $row_b_elements] turn_b turn_a
rect m1 [expr {[column_x 94] - 0.98}] [lindex $turn_b 3] [lindex $turn_b 2] [lindex $turn_a 1]

# Dummies in columns 0 and 102, both heads to the ring
set last_column [expr {$columns - 1}]
foreach centre [list $row_b $row_a] {
    foreach sign {1 -1} {
        set y1 [expr {$centre + $sign * $head}]
        set y2 [expr {$centre + $sign * ($head + $strap)}]
        set low  [expr {min($y1, $y2)}]
        set high [expr {max($y1, $y2)}]
        rect m1 [expr {$ring_left + 0.6}] $low [expr {[column_x 0] + 0.98}] $high
        rect m1 [expr {[column_x $last_column] - 0.98}] $low [expr {$ring_right - 0.6}] $high
    }
}

# VSS end of the string, down to the ring
lassign [lindex [dict get $node_boxes 0] 0] x1 y1 x2 y2
rect m1 [expr {[column_x 0] - 0.98}] [expr {$ring_bottom + 0.6}] $x2 $y2

# Substrate ring
tie psc psd $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.6}]
tie psc psd $ring_left [expr {$ring_top - 0.6}] $ring_right $ring_top
tie psc psd $ring_left $ring_bottom [expr {$ring_left + 0.6}] $ring_top
tie psc psd [expr {$ring_right - 0.6}] $ring_bottom $ring_right $ring_top

# ---------------------------------------------------------------------------
# Tree mux
# ---------------------------------------------------------------------------

# Name, input, gate, output and column, as in the schematic. A first-level
# switch sits under a column that its tap's strap covers, so the tap drops
# straight onto its input.
set switches {
    MS0_0A T0   NB0 M0_0 37    MS0_0B T1   B0  M0_0 38
    MS0_1A T2   NB0 M0_1 56    MS0_1B T3   B0  M0_1 57
    MS0_2A T4   NB0 M0_2 74    MS0_2B T5   B0  M0_2 75
    MS0_3A T6   NB0 M0_3 94    MS0_3B T7   B0  M0_3 95
    MS0_4A FFN  NB0 M0_4 84    MS0_4B T9   B0  M0_4 85
    MS0_5A T10  NB0 M0_5 64    MS0_5B T11  B0  M0_5 65
    MS0_6A T12  NB0 M0_6 41    MS0_6B T13  B0  M0_6 42
    MS0_7A T14  NB0 M0_7 20    MS0_7B T15  B0  M0_7 21
    MS1_0A M0_0 NB1 M1_0 47    MS1_0B M0_1 B1  M1_0 48
    MS1_1A M0_2 NB1 M1_1 79    MS1_1B M0_3 B1  M1_1 80
    MS1_2A M0_4 NB1 M1_2 69    MS1_2B M0_5 B1  M1_2 70
    MS1_3A M0_6 NB1 M1_3 30    MS1_3B M0_7 B1  M1_3 31
    MS2_0A M1_0 NB2 M2_0 60    MS2_0B M1_1 B2  M2_0 61
    MS2_1A M1_2 NB2 M2_1 51    MS2_1B M1_3 B2  M2_1 52
    MS3_0A M2_0 B3  FB   25    MS3_0B M2_1 NB3 FB   26
}

# Tap k is string node 30 - k, and FFN is tap 8
proc tap_node {tap} {
    if {$tap eq "FFN"} {return 22}
    return [expr {30 - [string range $tap 1 end]}]
}

# Channel tracks, top to bottom, one net each
set tracks {
    M0_0 M0_1 M0_2 M0_3 M0_4 M0_5 M0_6 M0_7 M1_0 M1_1 M1_2 M1_3
    M2_0 M2_1 FB NB0 B0 NB1 B1 NB2 B2 NB3 B3 VBP
}

# Metal2 drop from (x, top) to the net's track, with its via2 there
set pins [dict create]
proc drop {net x top} {
    global pins
    set y [track_y $net]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $top
    via via2 $x $y
    dict lappend pins $net $x
}

# Strips end 2.335 um below and 2.525 um above the switch origin
set strip_bottom [expr {$mux_y - 2.335 + 0.17}]
set strip_top    [expr {$mux_y + 2.525 - 0.17}]

foreach {name input gate output column} $switches {
    set x [column_x $column]
    place $switch_cell $x $mux_y
    set drain  [expr {$x - 0.415}]
    set source [expr {$x + 0.415}]

    # Input from a tap above, or from a lower level in the channel
    if {[string match MS0_* $name]} {
        set target {}
        foreach strap_rect [dict get $node_boxes [tap_node $input]] {
            lassign $strap_rect x1 y1 x2 y2
            if {$drain - 0.3 > $x1 && $drain + 0.3 < $x2} {
                set target $strap_rect
                break
            }
        }
        if {$target eq {}} {error "$name: no strap of $input over column $column"}
        set strap_y [expr {([lindex $target 1] + [lindex $target 3]) / 2.0}]
        rect m2 [expr {$drain - 0.1}] [expr {$strip_top - 0.15}] [expr {$drain + 0.1}] [expr {$strap_y + 0.15}]
        via via1 $drain $strap_y
        via via1 $drain $strip_top
    } else {
        via via1 $drain $strip_bottom
        drop $input $drain [expr {$strip_bottom + 0.15}]
    }

    # Output
    via via1 $source $strip_bottom
    drop $output $source [expr {$strip_bottom + 0.15}]

    # Gate, its contact pad stretched down to take a via
    rect m1 [expr {$x - 0.205}] [expr {$mux_y - 3.05}] [expr {$x + 0.205}] [expr {$mux_y - 2.6}]
    via via1 $x [expr {$mux_y - 2.9}]
    drop $gate $x [expr {$mux_y - 2.75}]
}

# Tie under the switches, joined to the ring at both ends
set mux_left  [expr {[column_x 17] - 0.3}]
set mux_right [expr {[column_x 97] + 0.3}]
tie psc psd $mux_left [expr {$mux_tie - 0.3}] $mux_right [expr {$mux_tie + 0.3}]
rect m1 $mux_left [expr {$mux_tie - 0.3}] [expr {$mux_left + 0.6}] $ring_bottom
rect m1 [expr {$mux_right - 0.6}] [expr {$mux_tie - 0.3}] $mux_right $ring_bottom

# ---------------------------------------------------------------------------
# Level shifters
# ---------------------------------------------------------------------------

# Per bit, from the left, the pin's pull-down against the VBP pull-up (LS),
# the inverter that makes B and the inverter that makes NB. The left strip
# of each device is its rail and the right strip its output.
set bits {3 2 1 0}
set nwell_left  [expr {$shifter_x - 1.5}]
set nwell_right [expr {$shifter_x + 3 * $shifter_pitch + 2 * $device_pitch + 1.5}]

foreach bit $bits {
    set x_load   [expr {$shifter_x + [lsearch $bits $bit] * $shifter_pitch}]
    set x_first  [expr {$x_load + $device_pitch}]
    set x_second [expr {$x_load + 2 * $device_pitch}]

    place $pull_down  $x_load   $nmos_y
    place $pull_up    $x_load   $pmos_y
    place $nmos_logic $x_first  $nmos_y
    place $pmos_logic $x_first  $pmos_y
    place $nmos_logic $x_second $nmos_y
    place $pmos_logic $x_second $pmos_y

    # Rails, NMOS up to the ring and PMOS down to the n-tap
    foreach {x half} [list $x_load 0.69 $x_first 0.415 $x_second 0.415] {
        rect m1 [expr {$x - $half - 0.13}] [expr {$nmos_y + 0.4}] [expr {$x - $half + 0.13}] [expr {$ring_bottom + 0.3}]
        rect m1 [expr {$x - $half - 0.13}] [expr {$ntap_y - 0.1}] [expr {$x - $half + 0.13}] [expr {$pmos_y - 0.9}]
    }

    # Inverter gates, NMOS pad to PMOS pad
    foreach x [list $x_first $x_second] {
        rect m1 [expr {$x - 0.205}] [expr {$pmos_y + 1.1}] [expr {$x + 0.205}] [expr {$nmos_y - 0.6}]
    }

    # Outputs LS, B and NB join their two right strips on metal2
    set gap_y   [expr {($nmos_y + $pmos_y) / 2.0 - 0.2}]
    set upper_y [expr {$nmos_y - 0.335 + 0.17}]
    set lower_y [expr {$pmos_y + 0.835 - 0.17}]
    foreach {x half net} [list $x_load 0.69 LS $x_first 0.415 B$bit $x_second 0.415 NB$bit] {
        set strip [expr {$x + $half}]
        via via1 $strip $upper_y
        via via1 $strip $lower_y
        if {$net eq "LS"} {
            rect m2 [expr {$strip - 0.1}] [expr {$lower_y - 0.15}] [expr {$strip + 0.1}] [expr {$upper_y + 0.15}]
        } else {
            drop $net $strip [expr {$upper_y + 0.15}]
        }
    }

    # LS and B over to the next gate. Each via1 takes its endcap along y,
    # because the output line 0.215 um to its right leaves no room along x.
    rect m2 [expr {$x_load + 0.59}] [expr {$gap_y - 0.1}] [expr {$x_first + 0.1}] [expr {$gap_y + 0.1}]
    rect m2 [expr {$x_first - 0.1}] [expr {$gap_y - 0.15}] [expr {$x_first + 0.1}] [expr {$gap_y + 0.15}]
    via via1 $x_first $gap_y
    rect m2 [expr {$x_first + 0.315}] [expr {$gap_y - 0.1}] [expr {$x_second + 0.1}] [expr {$gap_y + 0.1}]
    rect m2 [expr {$x_second - 0.1}] [expr {$gap_y - 0.15}] [expr {$x_second + 0.1}] [expr {$gap_y + 0.15}]
    via via1 $x_second $gap_y

    # TRIM pin, down to the block's edge
    rect m1 [expr {$x_load - 0.48}] [expr {$nmos_y - 1.25}] [expr {$x_load + 0.48}] [expr {$nmos_y - 0.6}]
    via via1 [expr {$x_load - 0.25}] [expr {$nmos_y - 1.1}]
    rect m2 [expr {$x_load - 0.35}] $bottom_edge [expr {$x_load - 0.15}] [expr {$nmos_y - 0.95}]

    # VBP, down to its track
    rect m1 [expr {$x_load - 0.48}] [expr {$pmos_y + 1.1}] [expr {$x_load + 0.48}] [expr {$pmos_y + 1.7}]
    via via1 [expr {$x_load + 0.25}] [expr {$pmos_y + 1.55}]
    drop VBP [expr {$x_load + 0.25}] [expr {$pmos_y + 1.7}]
}

# N-well of the PMOS row and its VIN tie
rect nwell $nwell_left [expr {$ntap_y - 0.9}] $nwell_right [expr {$pmos_y + 1.525}]
tie nsc nsd [expr {$nwell_left + 0.7}] [expr {$ntap_y - 0.3}] [expr {$nwell_right - 0.7}] [expr {$ntap_y + 0.3}]

# ---------------------------------------------------------------------------
# Channel tracks
# ---------------------------------------------------------------------------

channel_tracks

# ---------------------------------------------------------------------------
# Ports, in the schematic's order
# ---------------------------------------------------------------------------

port_label VIN  m1 [expr {$shifter_x + 1.0}] [expr {$ntap_y + 0.22}] 1
port_label VSS  m1 [expr {$ring_left + 0.5}] [expr {$ring_bottom + 0.5}] 2
lassign [lindex [dict get $node_boxes $last_node] 0] x1 y1 x2 y2
port_label VOUT m1 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] 3
port_label VBP  m3 [lindex [dict get $pins VBP] 0] [track_y VBP] 4
set index 5
foreach bit $bits {
    set x_load [expr {$shifter_x + [lsearch $bits $bit] * $shifter_pitch}]
    port_label TRIM$bit m2 [expr {$x_load - 0.25}] [expr {$bottom_edge + 0.1}] $index
    incr index
}
port_label FB   m3 [lindex [dict get $pins FB] 0] [track_y FB] 9
lassign [lindex [dict get $node_boxes [tap_node FFN]] 0] x1 y1 x2 y2
port_label FFN  m1 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] 10

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
gds write $gds_file
quit -noprompt
