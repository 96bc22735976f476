# ---------------------------------------------------------------------------
# test_bench_slew.tcl  window edges of a known slew drive
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_harness.tcl]

# 1 mS a side, so each edge lies 1 mV beyond the dead zone
set ::base {
    gup   1m
    gdown 1m
    up    10m
    down  30m
}

proc run_slew {overrides {circuit {}} {conditions {}}} {
    benchrun::ahead slew $::base $overrides $circuit $conditions
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test both_edges {
    set figures [run_slew {}]
    check::near [benchrun::figure $figures up_edge_mv] 11.0 0.05
    check::near [benchrun::figure $figures down_edge_mv] -31.0 0.05
    check::near [benchrun::figure $figures idle_ua] 0.0 1e-3
}

test unequal_sides_in_both_orders {
    set figures [run_slew {up 30m down 10m}]
    check::near [benchrun::figure $figures up_edge_mv] 31.0 0.05
    check::near [benchrun::figure $figures down_edge_mv] -11.0 0.05
    set figures [run_slew {up 5m down 20m}]
    check::near [benchrun::figure $figures up_edge_mv] 6.0 0.05
    check::near [benchrun::figure $figures down_edge_mv] -21.0 0.05
}

test half_the_transconductance {
    # the edge moves out by 1 uA / 0.5 mS
    set figures [run_slew {gup 0.5m gdown 0.5m}]
    check::near [benchrun::figure $figures up_edge_mv] 12.0 0.05
    check::near [benchrun::figure $figures down_edge_mv] -32.0 0.05
}

test edges_at_every_supply {
    foreach vdd {1.62 1.98} {
        set figures [run_slew {} {} [list vdd $vdd]]
        check::near [benchrun::figure $figures up_edge_mv] 11.0 0.05
        check::near [benchrun::figure $figures down_edge_mv] -31.0 0.05
    }
}

test bias_follows_the_schematic {
    set slew [file join $benchrun::root benches slew.sp]
    set bias [file join $benchrun::root cells ldo_bias.spice]
    foreach {replica original} {XVBP XMPA XVBN1 XMNB1 XVBN2 XMNB2} {
        check::equal [benchrun::instance $slew $replica] [benchrun::instance $bias $original]
    }
}

# ---------------------------------------------------------------------------
# Drives that do not act both ways
# ---------------------------------------------------------------------------

test swapped_inputs_give_no_edge {
    # both sides then push the wrong way
    set circuit [benchrun::standin standin_slew.sp]
    set circuit [string map {"V(FB) - V(VREF)" "V(VREF) - V(FB)" "V(VREF) - V(FB)" "V(FB) - V(VREF)"} $circuit]
    set figures [run_slew {} $circuit]
    benchrun::absent $figures up_edge_mv down_edge_mv
    check::equal [string match "*no pull-up*" $benchrun::log] 1
    check::equal [string match "*no pull-down*" $benchrun::log] 1
}

test dead_pull_down_gives_no_edge {
    set figures [run_slew {gdown 0}]
    benchrun::absent $figures down_edge_mv
    check::near [benchrun::figure $figures up_edge_mv] 11.0 0.05
    check::equal [string match "*no pull-down*" $benchrun::log] 1
}

test drive_at_target_gives_no_edge {
    # a dead zone below zero leaves 5 uA of pull-up at FB = VREF
    set figures [run_slew {up -5m}]
    benchrun::absent $figures up_edge_mv down_edge_mv
    check::equal [string match "*not idle*" $benchrun::log] 1
}

# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

test missing_drive_fails {
    set circuit [benchrun::standin standin_slew.sp]
    regsub {\.subckt ldo_slew.*\.ends ldo_slew} $circuit "" circuit
    check::fails {run_slew {} $circuit}
}

test garbled_value_fails {
    check::fails {run_slew {gup oops}}
}
