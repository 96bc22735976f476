# ---------------------------------------------------------------------------
# ldo_ea.tcl  layout of the folded-cascode error amplifier
# ---------------------------------------------------------------------------

set here      [file dirname [file normalize [info script]]]
set gds_file  [file join $here .. build gds ldo_ea.gds]
set schematic [file join $here .. cells ldo_ea.spice]
file mkdir [file dirname $gds_file]
source [file join $here lib capacitors.tcl]

# ---------------------------------------------------------------------------
# Devices from the schematic
# ---------------------------------------------------------------------------

# Every finger is drawn as a device of its own, w/ng wide, with the nets of
# its schematic instance, so that sizes and connections follow the schematic
set devices [dict create]
foreach model {sg13_hv_pmos sg13_hv_nmos} {
    foreach device [schematic_devices $schematic $model] {
        lassign $device name nets parameters
        if {[llength $nets] != 4} {
            error "$schematic: $name has [llength $nets] nets, not D G S B"
        }
        set fingers [dict get $parameters ng]
        dict set devices $name [dict create model $model nets $nets \
            fingers $fingers length [dict get $parameters l] \
            width [expr {[dict get $parameters w] / double($fingers)}]]
    }
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Rows with their well net, gate side, finger pitch and slots. A pitch of
# 2.4 um leaves 0.52 um between the diffusions of 1 um fingers, and 5.2 um
# leaves the same between the 4 um fingers of the fold sinks. A slot holds
# one finger of a schematic device, or a dummy of the row's first device
# whose terminals all go to the well net, so that LVS drops it.
#
#   P1  tail and boost cap units in common centroid, then the boost copy and
#       the start-up pull-up with its inverter's PMOS
#   P2  lower load devices, common centroid
#   P3  load cascodes, common centroid
#   Q1  input pair, crossed over the two rows, in its own well on TAIL
#   Q2
#   N1  NMOS cascodes, common centroid, then the inverter's NMOS
#   N2  fold sinks, a checkerboard over the two rows
#   N3
set rows {
    P1 {VIN  bottom 2.4 {dummy XMT1 XMBL XMT2 XMT3 XMBL2 XMT4 dummy XMB XMPU XMHP}}
    P2 {VIN  bottom 2.4 {dummy XM9 XM10 XM10 XM9 XM9 XM10 XM10 XM9 dummy}}
    P3 {VIN  bottom 2.4 {dummy XM7 XM8 XM8 XM7 dummy}}
    Q1 {TAIL bottom 2.4 {dummy XM1 XM2 dummy}}
    Q2 {TAIL top    2.4 {dummy XM2 XM1 dummy}}
    N1 {VSS  bottom 2.4 {dummy XM5 XM6 XM6 XM5 dummy XMHN}}
    N2 {VSS  bottom 5.2 {dummy XM3 XM4 XM3 XM4 XM3 dummy}}
    N3 {VSS  top    5.2 {dummy XM4 XM3 XM4 XM3 XM4 dummy}}
}

# Q1 and Q2 share one gate zone, so their gate lines take opposite sides
# of the 0.96 um pads
set gate_shift {Q1 -0.35 Q2 0.35}

# Plan from the top. A tie is a line of well or substrate contacts under
# metal1, which the rail strips of the nearest row reach. A zone holds
# metal2 tracks, one net each, listed from the top. A row's strips run
# across its strip zone to their tracks, and its gate pads reach its gate
# zone. In the pair, INP and INN, and FOLDA and FOLDB, each have one near
# and one far connection. No rail or bias track runs beside GATE (OUT).
set plan {
    tie  T0   VIN
    zone P1S  {HOLDB TAIL OUT BOOST}
    row  P1   {P1S P1G}
    zone P1G  {HOLDB HOLD OUT VBP}
    tie  T1   VIN
    zone P2S  {PB PA}
    row  P2   {P2S P2G}
    zone P2G  {DA}
    tie  T2   VIN
    zone P3S  {PB DA PA OUT}
    row  P3   {P3S P3G}
    zone P3G  {VCP}
    gap  2.5  {}
    tie  Q0   TAIL
    zone Q1S  {TAIL FOLDB FOLDA}
    row  Q1   {Q1S QG}
    zone QG   {INP INN}
    row  Q2   {Q2S QG}
    zone Q2S  {FOLDB FOLDA TAIL}
    tie  Q3   TAIL
    gap  1.5  {}
    tie  S0   VSS
    zone N1S  {HOLDB DA FOLDA FOLDB OUT}
    row  N1   {N1S N1G}
    zone N1G  {VCN HOLD}
    tie  S1   VSS
    zone N2S  {FOLDB FOLDA}
    row  N2   {N2S NG}
    zone NG   {VBN}
    row  N3   {N3S NG}
    zone N3S  {FOLDB FOLDA}
    tie  S2   VSS
}

# Metal3 risers join the tracks of one net across zones. FOLDA and FOLDB
# run down beside the pair, mirrored, and TAIL beside FOLDB. The others
# keep to channels left and right of the rows, where GATE (OUT) has 1.2 um
# to its only neighbour, HOLD, which is quiet in use.
set risers {
    PA    -20.5
    FOLDA  -5.4
    FOLDB   5.4
    TAIL    6.6
    PB     20.5
    DA     21.3
    HOLDB  22.1
    HOLD   22.9
    OUT    24.1
}

# Metal2 tracks of 0.3 um at a 0.6 um pitch, so no line is wide
set track_pitch 0.6

# Rail ladders, metal1 joining the tie lines of one rail at the left
set ladder_x -19.2

cellname create ldo_ea
load ldo_ea

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

# Rectangle from any two opposite corners
proc area {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# One 0.19 um cut in a 0.2 um square. The caller draws both metals.
proc via {layer x y} {
    square $layer $x $y 0.2
}

proc name_label {name layer x y} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um \
        [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name c $layer
}

# Tie line of 0.16 um contacts in 0.3 um of implant under 0.6 um of metal1
proc tie_line {contact diffusion x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $diffusion [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.17}] [expr {$y - 0.08}] [expr {$x2 - 0.17}] [expr {$y + 0.08}]
}

# One finger with its gate contact at one end only, leaving the other end
# clear for the source and drain lines
set finger_cells [dict create]
proc finger_cell {model width length side} {
    global finger_cells
    set key [list $model $width $length $side]
    if {![dict exists $finger_cells $key]} {
        set ends [expr {$side eq "bottom" ? {topc 0 botc 1} : {topc 1 botc 0}}]
        dict set finger_cells $key [magic::gencell_makecell sg13g2::$model \
            w $width l $length {*}$ends nf 1 m 1 guard 0 \
            viasrc 0 viadrn 0 viagate 0]
    }
    return [dict get $finger_cells $key]
}

# ---------------------------------------------------------------------------
# Vertical positions
# ---------------------------------------------------------------------------

# A row's height is set by its widest finger
proc row_width {row} {
    global rows devices
    set widest 0
    foreach slot [lindex [dict get $rows $row] 3] {
        if {$slot ne "dummy"} {
            set widest [expr {max($widest, [dict get $devices $slot width])}]
        }
    }
    return $widest
}

# Walk down the plan with a cursor on the lowest edge so far. Each row gets
# the y of its pad line (the outer edge of its gate pads) and the tie that
# its rail strips reach, the one above a row with its gates at the bottom.
set cursor    0.0
set ties      [dict create]
set track_y   [dict create]
set row_pad   [dict create]
set row_tie   [dict create]
set plan_rows [dict create]
set last_tie  {}
set pending   {}
foreach {kind name value} $plan {
    switch $kind {
        tie {
            set y [expr {$cursor - 0.65}]
            dict set ties $name [list $value $y]
            foreach row $pending {dict set row_tie $row $name}
            set pending {}
            set last_tie $name
            set cursor [expr {$y - 0.65}]
        }
        zone {
            set index 0
            foreach net $value {
                dict set track_y $name $net [expr {$cursor - 0.15 - $index * $track_pitch}]
                incr index
            }
            set cursor [expr {$cursor - 0.3 - ($index - 1) * $track_pitch}]
        }
        row {
            set widest [row_width $name]
            if {[lindex [dict get $rows $name] 1] eq "bottom"} {
                set pad [expr {$cursor - 0.3 - ($widest + 0.23)}]
                set cursor [expr {$pad - 0.35}]
                dict set row_tie $name $last_tie
            } else {
                set pad [expr {$cursor - 0.35}]
                set cursor [expr {$pad - $widest - 0.53}]
                lappend pending $name
            }
            dict set row_pad $name $pad
            dict set plan_rows $name $value
        }
        gap {
            set cursor [expr {$cursor - $name}]
        }
    }
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# The matched slots, up to the last dummy, are centred on x = 0, and the
# slots after them extend the row to the right
proc slot_x {slots index pitch} {
    set after [lsearch -exact [lreverse $slots] dummy]
    set matched [expr {[llength $slots] - $after}]
    return [expr {($index - ($matched - 1) / 2.0) * $pitch}]
}

# Connections to draw as tracks: zone, net -> x of each via
set links [dict create]
set devices_placed [dict create]
proc link {zone net x} {
    global links
    dict lappend links [list $zone $net] $x
}

# Extent of the drawn fingers, for the wells and ties
set row_extent [dict create]

foreach {row spec} $rows {
    lassign $spec well side pitch slots
    lassign [dict get $plan_rows $row] strip_zone gate_zone
    set pad  [dict get $row_pad $row]
    set tie  [dict get $row_tie $row]
    lassign [dict get $ties $tie] tie_net tie_y
    if {$tie_net ne $well} {error "$row: tie $tie is $tie_net, not $well"}

    # Strips run up from a row with its gates at the bottom, and down
    # from one with its gates at the top
    set up [expr {$side eq "bottom" ? 1 : -1}]

    set stub_shift [expr {[dict exists $gate_shift $row] ? [dict get $gate_shift $row] : 0}]

    set first [lsearch -not -exact $slots dummy]
    set dummy_device [lindex $slots $first]
    set x_low  {}
    set x_high {}
    foreach slot $slots index [lsearch -all $slots *] {
        set x [slot_x $slots $index $pitch]
        if {$slot eq "dummy"} {
            set device [dict get $devices $dummy_device]
            set nets [list $well $well $well $well]
        } else {
            set device [dict get $devices $slot]
            set nets [dict get $device nets]
            dict incr devices_placed $slot
            if {[lindex $nets 3] ne $well} {
                error "$slot has its bulk on [lindex $nets 3], but row $row is in $well"
            }
        }
        set width  [dict get $device width]
        set length [dict get $device length]
        lassign $nets drain gate source

        # The generator centres the finger on its diffusion. Offsets follow
        # its drawing: strips from 0.165 um inside the diffusion at the gate
        # end to 0.025 um beyond the other end, and the gate pad 0.045 um to
        # 0.205 um beyond the diffusion.
        set y0 [expr {$pad + $up * ($width / 2.0 + 0.205)}]
        place [finger_cell [dict get $device model] $width $length $side] $x $y0
        set strip_dx   [expr {$length / 2.0 + 0.19}]
        set pad_half   [expr {$length / 2.0 - 0.02}]
        set strip_end  [expr {$y0 + $up * ($width / 2.0 + 0.025)}]
        set strip_gate [expr {$y0 - $up * ($width / 2.0 - 0.165)}]
        set pad_inner  [expr {$pad + $up * 0.16}]
        lappend x_low  [expr {$x - $strip_dx - 0.15}]
        lappend x_high [expr {$x + $strip_dx + 0.15}]

        # Drain on the left strip, source on the right
        foreach net [list $drain $source] sx [list [expr {$x - $strip_dx}] [expr {$x + $strip_dx}]] {
            set target {}
            if {[dict exists $track_y $strip_zone $net]} {
                set target [dict get $track_y $strip_zone $net]
                via via1 $sx $target
                link $strip_zone $net $sx
            }
            if {$net eq $well} {
                set end $tie_y
            } elseif {$target ne ""} {
                set end [expr {$target + $up * 0.15}]
            } else {
                error "$row: no track for $net in $strip_zone"
            }
            area m1 [expr {$sx - 0.13}] $strip_end [expr {$sx + 0.13}] $end
        }

        # Gate, to its track or, on a dummy, across to the drain strip
        if {$slot eq "dummy"} {
            set sx [expr {$x - $strip_dx}]
            area m1 [expr {$sx - 0.13}] $pad [expr {$x - $pad_half + 0.08}] $pad_inner
            area m1 [expr {$sx - 0.13}] $pad [expr {$sx + 0.13}] $strip_gate
        } else {
            if {![dict exists $track_y $gate_zone $gate]} {
                error "$row: no track for $gate in $gate_zone"
            }
            set target [dict get $track_y $gate_zone $gate]
            set gx [expr {$x + $stub_shift}]
            via via1 $gx $target
            link $gate_zone $gate $gx
            area m1 [expr {$gx - 0.13}] $pad_inner [expr {$gx + 0.13}] [expr {$target - $up * 0.15}]
        }
    }
    dict set row_extent $row [list [tcl::mathfunc::min {*}$x_low] [tcl::mathfunc::max {*}$x_high]]
}

# Every finger of every schematic device is placed exactly once
dict for {name device} $devices {
    set placed [expr {[dict exists $devices_placed $name] ? [dict get $devices_placed $name] : 0}]
    if {$placed != [dict get $device fingers]} {
        error "$name has [dict get $device fingers] fingers in the schematic and $placed placed"
    }
}

# ---------------------------------------------------------------------------
# Ties, ladders and wells
# ---------------------------------------------------------------------------

# Rows served by each tie line, which spans them
proc rows_of_tie {tie} {
    global row_tie
    set served {}
    dict for {row name} $row_tie {
        if {$name eq $tie} {lappend served $row}
    }
    return $served
}

proc span {row_list} {
    global row_extent
    set low  {}
    set high {}
    foreach row $row_list {
        lassign [dict get $row_extent $row] x1 x2
        lappend low $x1
        lappend high $x2
    }
    return [list [tcl::mathfunc::min {*}$low] [tcl::mathfunc::max {*}$high]]
}

set vin_rows  {P1 P2 P3}
set tail_rows {Q1 Q2}
set vss_rows  {N1 N2 N3}
lassign [span $vin_rows] vin_left vin_right
lassign [span $tail_rows] tail_left tail_right
lassign [span $vss_rows] vss_left vss_right

dict for {tie spec} $ties {
    lassign $spec net y
    switch $net {
        VIN  {tie_line hvnsc hvnsd [expr {$ladder_x - 0.3}] [expr {$vin_right + 0.6}] $y}
        TAIL {tie_line hvnsc hvnsd [expr {$tail_left - 0.6}] [expr {$tail_right + 0.6}] $y}
        VSS  {tie_line hvpsc hvpsd [expr {$ladder_x - 0.3}] [expr {$vss_right + 0.6}] $y}
    }
}

# Ladders join the tie lines of VIN and of VSS. TAIL's two lines are
# joined through the pair's sources and the TAIL riser.
foreach {first last} {T0 T2 S0 S2} {
    set y1 [lindex [dict get $ties $first] 1]
    set y2 [lindex [dict get $ties $last] 1]
    rect m1 [expr {$ladder_x - 0.3}] $y2 [expr {$ladder_x + 0.3}] $y1
}

# N-wells, 0.7 um beyond the tie implants. The VIN well ends 0.32 um below
# the lowest pad line, where the generator's own well ends.
set t0 [lindex [dict get $ties T0] 1]
rect nwell [expr {$ladder_x - 0.9}] [expr {[dict get $row_pad P3] - 0.32}] \
    [expr {$vin_right + 1.2}] [expr {$t0 + 0.85}]
set q0 [lindex [dict get $ties Q0] 1]
set q3 [lindex [dict get $ties Q3] 1]
rect nwell [expr {$tail_left - 1.2}] [expr {$q3 - 0.85}] \
    [expr {$tail_right + 1.2}] [expr {$q0 + 0.85}]

# ---------------------------------------------------------------------------
# Risers and tracks
# ---------------------------------------------------------------------------

# Zones in which each net has connections
set net_zones [dict create]
dict for {key positions} $links {
    lassign $key zone net
    dict lappend net_zones $net $zone
}

# A net in more than one zone needs a riser, which extends its tracks
dict for {net zones} $net_zones {
    if {[llength $zones] > 1 && ![dict exists $risers $net]} {
        error "$net is in zones $zones and has no riser"
    }
}
set riser_ends [dict create]
dict for {net x} $risers {
    if {![dict exists $net_zones $net] || [llength [dict get $net_zones $net]] < 2} {
        error "riser $net joins fewer than two zones"
    }
    set ys {}
    foreach zone [dict get $net_zones $net] {
        set y [dict get $track_y $zone $net]
        via via2 $x $y
        link $zone $net $x
        lappend ys $y
    }
    set low  [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect m3 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}]
    dict set riser_ends $net [list $low $high]
}

# Tracks, 0.15 um past their outer vias
set track_extent [dict create]
dict for {key positions} $links {
    lassign $key zone net
    set y  [dict get $track_y $zone $net]
    set x1 [expr {[tcl::mathfunc::min {*}$positions] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$positions] + 0.15}]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    dict set track_extent $zone $net [list $x1 $x2 $y]
}
dict for {zone nets} $track_y {
    dict for {net y} $nets {
        if {![dict exists $track_extent $zone $net]} {
            error "track $net of $zone has no connection"
        }
    }
}

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------

# Left end of a track
proc track_point {zone net} {
    global track_extent
    lassign [dict get $track_extent $zone $net] x1 x2 y
    return [list [expr {$x1 + 0.15}] $y]
}

# Ports, in the schematic's order
set index 1
foreach {name layer where} {
    VIN  m1 T0
    VSS  m1 S2
    INP  m2 QG
    INN  m2 QG
    OUT  m3 riser
    VBP  m2 P1G
    VBN  m2 NG
    VCN  m2 N1G
    VCP  m2 P3G
    HOLD m3 riser
} {
    if {$where eq "riser"} {
        set x [dict get $risers $name]
        lassign [dict get $riser_ends $name] low high
        set y [expr {($low + $high) / 2.0}]
    } elseif {[dict exists $ties $where]} {
        set x [expr {$ladder_x + 0.6}]
        set y [lindex [dict get $ties $where] 1]
    } else {
        lassign [track_point $where $name] x y
    }
    port_label $name $layer $x $y $index
    incr index
}

# Inner nets keep their schematic names in the extracted netlist
foreach name {TAIL PA PB DA FOLDA FOLDB HOLDB} {
    lassign [dict get $riser_ends $name] low high
    name_label $name m3 [dict get $risers $name] [expr {($low + $high) / 2.0}]
}
lassign [track_point P1S BOOST] x y
name_label BOOST m2 $x $y

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
gds write $gds_file
quit -noprompt
