# ---------------------------------------------------------------------------
# test_bench_bias.tcl  hold threshold and bias on a known block
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_harness.tcl]

set ::base {
    threshold  1.52
    hysteresis 0.04
    vbn        1.25
    vcn        0.9
    vsg        1.0
    kn         4e-6
    kp         0.25e-6
}

# The bench instantiates ldo_bias itself, so the stand-in goes ahead of the
# bench's text, as for the divider
proc run_bias {overrides {conditions {}} {circuit {}}} {
    if {$circuit eq ""} {
        set circuit [benchrun::standin standin_bias.sp]
    }
    foreach {name value} [dict merge $::base $overrides] {
        set circuit [string map [list "{$name}" $value] $circuit]
    }
    set bench [benchrun::text [file join $benchrun::root benches bias.sp]]
    set conditions [dict merge $benchrun::conditions $conditions]
    dict with conditions {}
    set deck [join [list "* bias on a stand-in" \
        ".param vdd=$vdd vlogic=$vlogic" ".temp $temp" $circuit $bench] \n]
    benchrun::parse [benchrun::execute bench_bias $deck]
}

# Sink of 10u/4u and tail of four 10u/1u units
proc sink_ua {kn vbn} {expr {$kn * 2.5 * $vbn * 1e6}}
proc tail_ua {kp vsg} {expr {$kp * 40 * $vsg * 1e6}}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test thresholds_known {
    set figures [run_bias {}]
    check::near [benchrun::figure $figures hold_release_vin_v] 1.52 0.001
    check::near [benchrun::figure $figures hold_assert_vin_v] 1.48 0.001
    check::near [benchrun::figure $figures hysteresis_mv] 40 2
}

test thresholds_follow_the_block {
    set figures [run_bias {threshold 1.455 hysteresis 0.02}]
    check::near [benchrun::figure $figures hold_release_vin_v] 1.455 0.001
    check::near [benchrun::figure $figures hold_assert_vin_v] 1.435 0.001
    check::near [benchrun::figure $figures hysteresis_mv] 20 2
}

test bias_known {
    set figures [run_bias {}]
    check::near [benchrun::figure $figures sink_ua] [sink_ua 4e-6 1.25] 0.01
    check::near [benchrun::figure $figures sink_ua] 12.5 0.01
    check::near [benchrun::figure $figures tail_ua] [tail_ua 0.25e-6 1.0] 0.01
    check::near [benchrun::figure $figures hold_v] 0 0.01
}

test bias_at_the_corner_supply {
    # the sweep ends at the corner's supply, where the bias is read
    set figures [run_bias {vbn 0.8 vsg 0.6} {vdd 1.62}]
    check::near [benchrun::figure $figures sink_ua] [sink_ua 4e-6 0.8] 0.01
    check::near [benchrun::figure $figures tail_ua] [tail_ua 0.25e-6 0.6] 0.01
    check::near [benchrun::figure $figures hold_release_vin_v] 1.52 0.001
    set figures [run_bias {} {vdd 1.98}]
    check::near [benchrun::figure $figures hold_release_vin_v] 1.52 0.001
}

# ---------------------------------------------------------------------------
# Hold that never moves
# ---------------------------------------------------------------------------

test no_release_below_supply_fails {
    check::fails {run_bias {threshold 1.70} {vdd 1.62}}
}

test released_from_the_start_fails {
    check::fails {run_bias {threshold 1.20}}
}

test inverted_hold_fails {
    # HOLD low while VIN is low and high once VIN is good
    set circuit [benchrun::standin standin_bias.sp]
    if {![regsub -line {^BHOLD .*$} $circuit "BHOLD HOLD VSS V = v(VIN)*v(OK)" circuit]} {
        error "standin_bias.sp holds no BHOLD line"
    }
    check::fails {run_bias {} {} $circuit}
}

# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

test missing_block_fails {
    set circuit [benchrun::standin standin_bias.sp]
    set end [string first ".ends ldo_bias" $circuit]
    set circuit [string range $circuit [expr {$end + 14}] end]
    check::fails {run_bias {} {} $circuit}
}

test garbled_value_fails {
    check::fails {run_bias {vbn oops}}
}
