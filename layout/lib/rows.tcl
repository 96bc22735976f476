# ---------------------------------------------------------------------------
# rows.tcl  device rows, track zones and risers
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Channel under a device row
# ---------------------------------------------------------------------------

# One metal3 track a net, listed in tracks from the top at track_top. Each
# script draws its own drops to a track and records their x in pins.
proc track_y {net} {
    global tracks track_top track_pitch
    set index [lsearch -exact $tracks $net]
    if {$index < 0} {error "no track for $net"}
    return [expr {$track_top - $index * $track_pitch}]
}

proc channel_tracks {} {
    global tracks pins
    foreach net $tracks {
        if {![dict exists $pins $net]} {error "track $net has no pins"}
        set positions [dict get $pins $net]
        set y [track_y $net]
        rect m3 [expr {[tcl::mathfunc::min {*}$positions] - 0.3}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$positions] + 0.3}] [expr {$y + 0.15}]
    }
}

# ---------------------------------------------------------------------------
# Devices from the schematic
# ---------------------------------------------------------------------------

# Every MOS instance as a dict of its model, nets, finger count, length and
# finger width (w/ng). The schematic reader is in capacitors.tcl.
proc schematic_fingers {schematic} {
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
    return $devices
}

# ---------------------------------------------------------------------------
# Plan of rows and zones
# ---------------------------------------------------------------------------

# A row's height is set by its widest finger
proc widest_finger {slots} {
    global devices
    set widest 0
    foreach slot $slots {
        if {$slot ne "dummy"} {
            set widest [expr {max($widest, [dict get $devices $slot width])}]
        }
    }
    return $widest
}

# Walk down the plan with a cursor on the lowest edge so far. Each row gets
# the y of its pad line (the outer edge of its gate pads) and the tie that
# its rail strips reach, the one above a row with its gates at the bottom.
# shapes holds the gate side and widest finger of each row.
proc walk_plan {plan shapes} {
    global track_pitch ties track_y row_pad row_tie plan_rows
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
                lassign [dict get $shapes $name] side widest
                if {$side eq "bottom"} {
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
}

# Connections to draw as tracks: zone, net -> x of each via
set links [dict create]
proc link {zone net x} {
    global links
    dict lappend links [list $zone $net] $x
}

# ---------------------------------------------------------------------------
# Fingers
# ---------------------------------------------------------------------------

# What a row's fingers share, with its tie checked against its well
proc row_context {row well side} {
    global plan_rows row_pad row_tie ties
    lassign [dict get $plan_rows $row] strip_zone gate_zone
    set tie [dict get $row_tie $row]
    lassign [dict get $ties $tie] tie_net tie_y
    if {$tie_net ne $well} {error "$row: tie $tie is $tie_net, not $well"}

    # Strips run up from a row with its gates at the bottom, and down
    # from one with its gates at the top
    set up [expr {$side eq "bottom" ? 1 : -1}]
    return [dict create row $row well $well side $side up $up \
        pad [dict get $row_pad $row] tie_y $tie_y \
        strip_zone $strip_zone gate_zone $gate_zone]
}

# Device of a slot. A dummy copies the row's first device and has every
# terminal on the well net, so that LVS drops it.
proc slot_device {slot dummy_device} {
    global devices
    return [dict get $devices [expr {$slot eq "dummy" ? $dummy_device : $slot}]]
}

# Draws the finger of one slot centred on x, with its gate line at gate_x,
# and returns the x extent of its strips
set devices_placed [dict create]
proc draw_finger {context slot dummy_device x gate_x} {
    global track_y devices_placed
    dict with context {}
    set device [slot_device $slot $dummy_device]
    if {$slot eq "dummy"} {
        set nets [list $well $well $well $well]
    } else {
        set nets [dict get $device nets]
        dict incr devices_placed $slot
        if {[lindex $nets 3] ne $well} {
            error "$slot has its bulk on [lindex $nets 3], but row $row is in $well"
        }
    }
    set width  [dict get $device width]
    set length [dict get $device length]
    lassign $nets drain gate source

    # The generator centres the finger on its diffusion. Offsets follow its
    # drawing: strips from 0.165 um inside the diffusion at the gate end to
    # 0.025 um beyond the other end, and the gate pad 0.045 um to 0.205 um
    # beyond the diffusion.
    set y0 [expr {$pad + $up * ($width / 2.0 + 0.205)}]
    place [finger_cell [dict get $device model] $width $length $side] $x $y0
    set strip_dx   [expr {$length / 2.0 + 0.19}]
    set pad_half   [expr {$length / 2.0 - 0.02}]
    set strip_end  [expr {$y0 + $up * ($width / 2.0 + 0.025)}]
    set strip_gate [expr {$y0 - $up * ($width / 2.0 - 0.165)}]
    set pad_inner  [expr {$pad + $up * 0.16}]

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
        via via1 $gate_x $target
        link $gate_zone $gate $gate_x
        area m1 [expr {$gate_x - 0.13}] $pad_inner [expr {$gate_x + 0.13}] [expr {$target - $up * 0.15}]
    }
    return [list [expr {$x - $strip_dx - 0.15}] [expr {$x + $strip_dx + 0.15}]]
}

# Every finger of every schematic device is placed exactly once
proc check_placed {} {
    global devices devices_placed
    dict for {name device} $devices {
        set placed [expr {[dict exists $devices_placed $name] ? [dict get $devices_placed $name] : 0}]
        if {$placed != [dict get $device fingers]} {
            error "$name has [dict get $device fingers] fingers in the schematic and $placed placed"
        }
    }
}

# ---------------------------------------------------------------------------
# Risers and tracks
# ---------------------------------------------------------------------------

# A net linked in more than one zone needs a metal3 riser at its x in
# risers, which joins its tracks. Tracks end 0.15 um past their outer vias.
proc draw_risers_and_tracks {} {
    global links risers track_y riser_ends track_extent

    # Zones in which each net has connections
    set net_zones [dict create]
    dict for {key positions} $links {
        lassign $key zone net
        dict lappend net_zones $net $zone
    }

    # Risers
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

    # Tracks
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

# Ports in the schematic's order, each as name, layer and place: "riser",
# a tie (labelled on the rail ladder) or the zone of its track
proc row_ports {ports} {
    global risers riser_ends ties ladder_x
    set index 1
    foreach {name layer where} $ports {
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
}

# Inner nets keep their schematic names in the extracted netlist
proc riser_labels {names} {
    global risers riser_ends
    foreach name $names {
        lassign [dict get $riser_ends $name] low high
        name_label $name m3 [dict get $risers $name] [expr {($low + $high) / 2.0}]
    }
}
