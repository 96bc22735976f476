# ---------------------------------------------------------------------------
# ldo_slew.tcl  layout of the slew-enhancement drive
# ---------------------------------------------------------------------------

set here      [file dirname [file normalize [info script]]]
set gds_file  [file join $here .. build gds ldo_slew.gds]
set schematic [file join $here .. cells ldo_slew.spice]
file mkdir [file dirname $gds_file]
source [file join $here lib capacitors.tcl]
source [file join $here lib rows.tcl]

# ---------------------------------------------------------------------------
# Devices from the schematic
# ---------------------------------------------------------------------------

set devices [schematic_fingers $schematic]
dict for {name device} $devices {
    if {[dict get $device fingers] != 1} {
        error "$schematic: $name has [dict get $device fingers] fingers, and this script draws one"
    }
}

set resistors [dict create]
foreach model {rppd rhigh} {
    foreach device [schematic_devices $schematic $model] {
        lassign $device name nets parameters
        if {[dict exists $parameters b] && [dict get $parameters b] != 0} {
            error "$schematic: $name is bent, and this script draws it straight"
        }
        dict set resistors $name [list $model [lrange $nets 0 1] \
            [dict get $parameters w] [dict get $parameters l]]
    }
}

set capacitors [dict create]
foreach device [schematic_devices $schematic cap_cmim] {
    lassign $device name nets parameters
    if {[dict get $parameters w] != [dict get $parameters l]} {
        error "$schematic: $name is not square"
    }
    dict set capacitors $name [list $nets [dict get $parameters w]]
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Rows with their well net and slots, gates at the bottom. A slot holds one
# schematic device, or a dummy of the row's first device whose terminals
# all go to the well net, so that LVS drops it. Each comparator's input pair
# and mirror load stand side by side between dummies. XMFB and XMFS, the two
# halves of the pull-down pair's FB side, flank XMRB.
set rows {
    P1 {VIN      {XMTU XMTD XMPD XMPO XMSU XMLU XMPB XMKU}}
    Q1 {UPTAIL   {dummy XMFU XMRU dummy}}
    Q2 {DOWNTAIL {dummy XMFB XMRB XMFS dummy}}
    N1 {VSS      {dummy XMFD XMFC dummy}}
    N2 {VSS      {dummy XMRC XMRD XMSC dummy XMDO XMEC XMED XMDD XMSD XMCX XMHU XMHD XMLD}}
    N3 {VSS      {XMKD XMDB}}
}

# Plan from the top. A tie is a line of well or substrate contacts under
# metal1, which the rail strips of the row below it reach. T1 keeps the
# foot of the 16 um output device within 20 um of an n-tap (LU.a). A zone holds
# metal2 tracks, one net each. A row's strips run up across its strip zone
# to their tracks and on to the tie, and its gate pads reach its gate zone
# below. The VIN and VSS tracks take the rails to the capacitors.
set plan {
    tie  T0   VIN
    zone P1S  {UPGATE UPTAIL GATE DOWNTAIL LOCKUP VIN LOCKDOWN}
    row  P1   {P1S P1G}
    zone P1G  {UPGATE LOCKUP VBP}
    tie  T1   VIN
    gap  2.0  {}
    tie  U0   UPTAIL
    zone Q1S  {UPTAIL UPSENSE UPCOMPARE}
    row  Q1   {Q1S Q1G}
    zone Q1G  {FILTERED VREF}
    gap  2.0  {}
    tie  D0   DOWNTAIL
    zone Q2S  {DOWNTAIL DOWN DOWNREF SIGN}
    row  Q2   {Q2S Q2G}
    zone Q2G  {VREF FB}
    gap  2.0  {}
    tie  S0   VSS
    zone N1S  {UPSENSE UPCOMPARE}
    row  N1   {N1S N1G}
    zone N1G  {UPSENSE}
    tie  S1   VSS
    zone N2S  {DOWN DOWNREF SIGN GATE UPGATE UPCOMPARE LOCKUP}
    row  N2   {N2S N2G}
    zone N2G  {DOWNREF DOWN UPCOMPARE SIGN HOLD LOCKDOWN}
    tie  S2   VSS
    zone N3S  {VSS LOCKDOWN DOWN}
    row  N3   {N3S N3G}
    zone N3G  {VBN}
    tie  S3   VSS
    zone RZ   {FILTERCAP LOCKUP VIN LOCKDOWN VSS FILTERED FB}
}

# Metal3 risers in a channel right of the upper rows, in this order from the
# left. The slew drive's inner nodes carry microamps, so each riser of a
# moving node lies between quiet ones at a 1.6 um pitch.
set riser_order {
    GATE VSS UPGATE VREF LOCKUP VIN LOCKDOWN UPTAIL DOWN DOWNTAIL
    UPCOMPARE FILTERED UPSENSE FB DOWNREF SIGN
}
set riser_pitch 1.6

# Metal2 tracks of 0.3 um at a 0.6 um pitch, so no line is wide
set track_pitch 0.6

# Slot width beyond the gate length, 0.52 um between diffusions
set slot_margin 1.4

# Rail ladders, metal1 joining the tie lines of VIN and of VSS at the left
set ladder_x -1.2

cellname create ldo_slew
load ldo_slew

# ---------------------------------------------------------------------------
# Vertical positions
# ---------------------------------------------------------------------------

set shapes [dict create]
foreach {row spec} $rows {
    lassign $spec well slots
    dict set shapes $row [list bottom [widest_finger $slots]]
}
walk_plan $plan $shapes

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

set row_extent [dict create]
foreach {row spec} $rows {
    lassign $spec well slots
    set context [row_context $row $well bottom]
    set dummy_device [lindex $slots [lsearch -not -exact $slots dummy]]
    set left 0.0
    foreach slot $slots {
        set length [dict get [slot_device $slot $dummy_device] length]
        set x [expr {$left + ($length + $slot_margin) / 2.0}]
        set left [expr {$left + $length + $slot_margin}]
        draw_finger $context $slot $dummy_device $x $x
    }
    dict set row_extent $row $left
}
check_placed
set rows_right [tcl::mathfunc::max {*}[dict values $row_extent]]

# ---------------------------------------------------------------------------
# Ties, ladders and wells
# ---------------------------------------------------------------------------

# Each tie line spans the row that it serves, or the row above it
set tie_rows {T0 P1 T1 P1 U0 Q1 D0 Q2 S0 N1 S1 N2 S2 N3 S3 N3}
dict for {tie spec} $ties {
    lassign $spec net y
    set right [expr {[dict get $row_extent [dict get $tie_rows $tie]] + 0.6}]
    if {$net eq "VSS"} {
        tie_line hvpsc hvpsd [expr {$ladder_x - 0.3}] $right $y
    } else {
        tie_line hvnsc hvnsd [expr {$ladder_x - 0.3}] $right $y
    }
}
foreach {first last} {T0 T1 S0 S3} {
    rect m1 [expr {$ladder_x - 0.3}] [lindex [dict get $ties $last] 1] \
        [expr {$ladder_x + 0.3}] [lindex [dict get $ties $first] 1]
}

# One n-well a row, 0.85 um beyond its ties, or 0.32 um below the pad line
# where the generator's own well ends
foreach {row tie foot} {P1 T0 T1 Q1 U0 {} Q2 D0 {}} {
    set top [expr {[lindex [dict get $ties $tie] 1] + 0.85}]
    if {$foot eq ""} {
        set bottom [expr {[dict get $row_pad $row] - 0.32}]
    } else {
        set bottom [expr {[lindex [dict get $ties $foot] 1] - 0.85}]
    }
    rect nwell [expr {$ladder_x - 0.9}] $bottom [expr {[dict get $row_extent $row] + 1.2}] $top
}

# ---------------------------------------------------------------------------
# Resistors
# ---------------------------------------------------------------------------

# Both lie along x under the tracks, the longer one lowest, so that the
# head lines of the upper one cross no body
set rz_bottom [expr {[dict get $track_y RZ FB] - 0.15}]
set resistor_y [expr {$rz_bottom - 2.0}]
set heads {}
dict for {name spec} $resistors {
    lappend heads [list $name {*}$spec]
}
set order [lsort -index 4 -real $heads]
set y $resistor_y
set centre_x 40.0
foreach entry $order {
    lassign $entry name model nets width length
    if {$length > 100} {set centre_x [expr {$length / 2.0 + 0.6}]}
    place [resistor_cell $model $width $length] $centre_x $y 90
    foreach net $nets sign {-1 1} {
        set hx [expr {$centre_x + $sign * ($length / 2.0 + 0.28)}]
        rect m1 [expr {$hx - 0.24}] [expr {$y - 0.23}] [expr {$hx + 0.24}] [expr {$y + 0.23}]
        set target [dict get $track_y RZ $net]
        via via1 $hx $target
        link RZ $net $hx
        area m1 [expr {$hx - 0.13}] $y [expr {$hx + 0.13}] [expr {$target + 0.15}]
    }
    set y [expr {$y - 2.0}]
}

# ---------------------------------------------------------------------------
# Riser positions
# ---------------------------------------------------------------------------

# The channel starts right of the upper rows and crosses N2 and N3 on
# metal3, which those rows leave free
set channel_left [expr {2.0 + max([dict get $row_extent P1], [dict get $row_extent Q1],
    [dict get $row_extent Q2], [dict get $row_extent N1])}]
set risers [dict create]
set index 0
foreach net $riser_order {
    dict set risers $net [expr {$channel_left + $index * $riser_pitch}]
    incr index
}
set channel_right [expr {max($channel_left + ($index - 1) * $riser_pitch, $rows_right)}]

# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------

# Each MIM stands right of the risers, above the tracks, with its bottom
# plate on the rail. Its two stacks below the plate step up one level each
# 0.5 um, as in ldo_miller, from metal3 lines that drop to the tracks: the
# top plate through TopVia1 on a metal5 pad at the left, the bottom plate
# through via4 on a metal5 tab at the right, 2 um from the MIM.
proc mim {top_net bottom_net size x y} {
    global track_y
    lassign [mim_array 1 $size $size $x $y] top_left top_bottom top_right top_top
    set plate_bottom [expr {$top_bottom - 0.8}]

    # top plate
    set sx [expr {$x - $size / 2.0 + 0.5}]
    set sy [expr {$plate_bottom - 1.5}]
    via via3 $sx $sy
    rect m4 [expr {$sx - 0.15}] [expr {$sy - 0.15}] [expr {$sx + 0.65}] [expr {$sy + 0.15}]
    via via4 [expr {$sx + 0.5}] $sy
    rect m5 [expr {$sx + 0.35}] [expr {$sy - 0.41}] [expr {$sx + 1.91}] [expr {$sy + 0.41}]
    square via5 [expr {$sx + 1.5}] $sy 0.62
    rect m6 [expr {$sx + 0.68}] [expr {$sy - 0.82}] [expr {$sx + 2.32}] [expr {$top_bottom + 0.5}]
    drop_line $top_net $sx $sy

    # bottom plate
    set bx [expr {$x + $size / 2.0 - 1.5}]
    rect m5 [expr {$bx - 0.3}] [expr {$sy - 0.3}] [expr {$bx + 0.6}] $plate_bottom
    via via4 [expr {$bx + 0.3}] $sy
    rect m4 [expr {$bx - 0.35}] [expr {$sy - 0.15}] [expr {$bx + 0.45}] [expr {$sy + 0.15}]
    via via3 [expr {$bx - 0.2}] $sy
    drop_line $bottom_net [expr {$bx - 0.2}] $sy
    return [expr {$plate_bottom}]
}

# Metal3 from a stack down to the net's track
proc drop_line {net x y} {
    global track_y
    set target [dict get $track_y RZ $net]
    via via2 $x $target
    link RZ $net $x
    area m3 [expr {$x - 0.15}] [expr {$target - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

set rz_top [expr {[dict get $track_y RZ FILTERCAP] + 0.15}]
set cap_x [expr {$channel_right + 3.0}]
foreach name [lsort [dict keys $capacitors]] {
    lassign [dict get $capacitors $name] nets size
    lassign $nets top_net bottom_net
    set half [expr {$size / 2.0 + 0.6}]
    set cap_x [expr {$cap_x + $half}]
    mim $top_net $bottom_net $size $cap_x [expr {$rz_top + 3.5 + $half}]
    set cap_x [expr {$cap_x + $half + 3.0}]
}

# ---------------------------------------------------------------------------
# Risers and tracks
# ---------------------------------------------------------------------------

draw_risers_and_tracks

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------

row_ports {
    VIN  m1 T0
    VSS  m1 S3
    FB   m3 riser
    VREF m3 riser
    GATE m3 riser
    VBP  m2 P1G
    VBN  m2 N3G
    HOLD m2 N2G
}
riser_labels {UPTAIL DOWNTAIL UPGATE LOCKUP LOCKDOWN UPSENSE UPCOMPARE DOWN DOWNREF SIGN FILTERED}
lassign [track_point RZ FILTERCAP] x y
name_label FILTERCAP m2 $x $y

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
gds write $gds_file
quit -noprompt
