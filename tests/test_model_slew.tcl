# ---------------------------------------------------------------------------
# test_model_slew.tcl  slew drive and amplifier slew fit of the model bench
# ---------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. benches model.tcl]
source [file join $here model_standin.tcl]
set ::cases [file join $here cases]
set ::scratch [file normalize [file join $here .. build tests model_slew]]

# ---- known drive --------------------------------------------------------------

set ::drive_known {
    up_max      40e-6    up_gain     370e-6   up_window   9e-3     up_pole     6e6
    down_max    3e-6     down_gain   33e-6     down_window 12e-3    down_pole   7e6
    up_sign     1
    i_slew      8.8e-6   head_up     0.07     head_down   0.10
}

set ::levels {zero_gate 1.29 full_gate 0.83}

# One direction of i = i_max tanh(g (x - window) / i_max) at the sweep's end,
# one step before it and at the probe, with the slope at the probe
proc drive_points {maximum gain window} {
    set points {}
    foreach offset [list $modelbench::drive_end \
            [expr {$modelbench::drive_end - $modelbench::drive_step}] $modelbench::drive_probe] {
        lappend points [expr {$maximum * tanh($gain * ($offset - $window) / $maximum)}]
    }
    set probe [lindex $points 2]
    lappend points $modelbench::drive_probe [expr {$gain * (1 - ($probe / $maximum) ** 2)}]
    return $points
}

# Response of the lag-lead filter and the output poles, relative to DC
proc filter_response {pole share output frequency} {
    set zero [expr {$pole / $share}]
    set x_pole [expr {$frequency / $pole}]
    set x_zero [expr {$frequency / $zero}]
    set x_out  [expr {$frequency / $output}]
    set filter [modelbench::complex_divide [list 1.0 $x_zero] [list 1.0 $x_pole]]
    return [modelbench::complex_divide $filter [list [expr {1 - $x_out * $x_out}] [expr {2 * $x_out}]]]
}

# The drive and swing decks run on the stand-in cells of known values
proc standin_slew {{changes {}}} {
    set header [standin_header $::scratch [dict merge $::drive_known $changes]]
    set netlist [file join $::cases model_slew_standin.sp]
    set indices [list $modelbench::low $modelbench::high $modelbench::top]

    set deck [file join $::scratch drive.sp]
    modelbench::write $deck [modelbench::drive_deck $header $netlist $::levels]
    set text [modelbench::simulate $deck]
    set readings [modelbench::readings $text [modelbench::drive_names]]
    set phasors [modelbench::phasors [modelbench::readings $text \
            [modelbench::phasor_names [modelbench::slew_phasors] $indices]] \
            [modelbench::slew_phasors] $indices]

    set deck [file join $::scratch swing.sp]
    modelbench::write $deck [modelbench::swing_deck $header $netlist $::levels 1.8]
    set readings [dict merge $readings [modelbench::readings [modelbench::simulate $deck] \
            [modelbench::swing_names]]]
    return [list $readings $phasors]
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test direction_known {
    foreach {maximum gain window} {40e-6 370e-6 9e-3 3e-6 33e-6 12e-3 30e-6 500e-6 5e-3} {
        set fit [modelbench::fit_direction drive {*}[drive_points $maximum $gain $window]]
        check::relative [dict get $fit current] [lindex [drive_points $maximum $gain $window] 0] 1e-9
        check::relative [dict get $fit gain] $gain 0.01
        check::relative [dict get $fit window] $window 0.01
    }
}

test direction_refuses {
    lassign [drive_points 55e-6 370e-6 9e-3] end near probe offset slope

    # a drive that pushes the other way, or not at all
    check::fails {modelbench::fit_direction drive [expr {-$end}] [expr {-$near}] [expr {-$probe}] $offset $slope} "*does not act*"
    check::fails {modelbench::fit_direction drive 0 0 0 $offset $slope} "*does not act*"

    # a window beyond the probe, or one that is open at rest
    check::fails {modelbench::fit_direction drive $end $near [expr {0.01 * $end}] $offset $slope} "*proportional range*"
    check::fails {modelbench::fit_direction drive $end $near [expr {0.85 * $end}] $offset $slope} "*on at rest*"

    # still rising at the end of the sweep, a negative slope, garbled values
    check::fails {modelbench::fit_direction drive $end [expr {0.9 * $end}] $probe $offset $slope} "*not saturated*"
    check::fails {modelbench::fit_direction drive $end $near $probe $offset [expr {-$slope}]} "*not positive*"
    check::fails {modelbench::fit_direction drive $end $near abc $offset $slope} "*not a number*"
    check::fails {modelbench::fit_direction drive $end $near $probe $offset NaN} "*not a number*"
}

# A doubled or halved slope either fails or moves the fitted gain far off
test direction_factor_two {
    lassign [drive_points 55e-6 370e-6 9e-3] end near probe offset slope
    foreach factor {2 0.5} {
        if {[catch {modelbench::fit_direction drive $end $near $probe $offset [expr {$factor * $slope}]} fit]} {
            continue
        }
        if {abs([dict get $fit gain] / 370e-6 - 1) < 0.5} {
            error "a slope times $factor fitted a gain of [dict get $fit gain] S"
        }
    }
}

test filter_known {
    foreach {pole share output} {433e3 0.36 5.1e6 530e3 0.333 10e6 300e3 0.5 3e6} {
        set middle [filter_response $pole $share $output 1e6]
        set top    [filter_response $pole $share $output 1e7]
        set fit [modelbench::fit_filter $middle $top 1e6 1e7]
        check::relative [dict get $fit f_filter] $pole 0.01
        check::relative [dict get $fit filter_share] $share 0.01
        check::relative [dict get $fit f_pull_up] $output 0.01
    }
}

test filter_refuses {
    set top [filter_response 433e3 0.36 5.1e6 1e7]

    # a lead in place of the lag, a flat response, and a top above DC
    lassign [filter_response 433e3 0.36 5.1e6 1e6] re im
    check::fails {modelbench::fit_filter [list $re [expr {-$im}]] $top 1e6 1e7} "*no lag*"
    check::fails {modelbench::fit_filter {1.0 0.0} $top 1e6 1e7} "*no lag*"
    check::fails {modelbench::fit_filter [list $re $im] {1.2 0.0} 1e6 1e7} "*undecided*"
    check::fails {modelbench::fit_filter [list $re abc] $top 1e6 1e7}
}

test half_point_known {
    set gates {0.5 0.4 0.3 0.2 0.1 0.0}
    check::relative [modelbench::half_point $gates {8e-6 8e-6 7.9e-6 6e-6 2e-6 0}] 0.15 1e-9
    check::fails {modelbench::half_point $gates {8e-6 8e-6 8e-6 8e-6 8e-6 7e-6}} "*never falls*"
    check::fails {modelbench::half_point $gates {-8e-6 -8e-6 0 0 0 0}} "*does not slew*"
    check::fails {modelbench::half_point $gates {8e-6 8e-6 x 0 0 0}} "*not a number*"
}

# Every fitted parameter from ngspice runs of the decks on stand-in cells
test slew_decks_known {
    lassign [standin_slew] readings phasors
    set fit [modelbench::fit_slew $readings $phasors]
    foreach {name key tolerance} {
        i_pull_up up_max 0.03  g_pull_up up_gain 0.02  window_up up_window 0.03  f_pull_up up_pole 0.05
        i_pull_down down_max 0.03  g_pull_down down_gain 0.02  window_down down_window 0.03
        f_pull_down down_pole 0.05  i_slew i_slew 0.01  head_up head_up 0.02  head_down head_down 0.02
    } {
        check::relative [dict get $fit $name] [dict get $::drive_known $key] $tolerance
    }
    check::relative [dict get $fit f_filter] [expr {1 / (2 * acos(-1) * 300e3 * 1e-12)}] 0.03
    check::relative [dict get $fit filter_share] [expr {1.0 / 3}] 0.03
}

# A pull-up wired to pull GATE down fails, and so does an edge moved
# past the probe
test slew_decks_swapped {
    lassign [standin_slew {up_sign -1}] readings phasors
    check::fails {modelbench::fit_slew $readings $phasors} "*pull-up*does not act*"
    lassign [standin_slew {down_window 0.05}] readings phasors
    check::fails {modelbench::fit_slew $readings $phasors} "*pull-down*proportional range*"
}

test slew_results_missing_or_garbled {
    lassign [standin_slew] readings phasors
    check::fails {modelbench::fit_slew [dict remove $readings drive_full_probe_up] $phasors}
    check::fails {modelbench::fit_slew [dict remove $readings swing_down_7] $phasors}
    check::fails {modelbench::fit_slew $readings [dict remove $phasors ac_zero_down]}
    check::fails {modelbench::fit_slew [dict replace $readings slew_full_down abc] $phasors} "*not a number*"
    check::fails {modelbench::fit_slew [dict replace $readings slew_zero_up -8e-6] $phasors} "*up at the zero-load*"

    set text "drive_zero_end_up = 5.5e-05\ndrive_zero_end_up = 5.4e-05\n"
    check::fails {modelbench::readings $text {drive_zero_end_up}} "*2 times*"
    check::fails {modelbench::readings "" [modelbench::drive_names]} "*missing*"
}
