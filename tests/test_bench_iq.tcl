# ---------------------------------------------------------------------------
# test_bench_iq.tcl  quiescent current on a known supply draw
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_harness.tcl]

set ::base {
    vout    1.2
    rq      36k
    ripple  20u
}

proc run_iq {overrides {conditions {}} {circuit {}}} {
    benchrun::case iq $::base $overrides $conditions $circuit
}

# RQ, the bench's own 2 uA and 10 MOhm on IBIAS, and the square wave's mean
# (its 1 ns edges add 1 ns to the 5 us high time)
proc expected_ua {vdd rq ripple} {
    expr {($vdd / $rq + 2e-6 + $vdd / 10e6 + $ripple * 5.001 / 10) * 1e6}
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test iq_known {
    set figures [run_iq {}]
    check::near [benchrun::figure $figures iq_ua] [expected_ua 1.8 36e3 20e-6] 0.01
    check::near [benchrun::figure $figures iq_ua] 62.182 0.01
}

test iq_follows_supply_and_load {
    set figures [run_iq {rq 18k ripple 0}]
    check::near [benchrun::figure $figures iq_ua] [expected_ua 1.8 18e3 0] 0.01
    set figures [run_iq {} {vdd 1.98}]
    check::near [benchrun::figure $figures iq_ua] [expected_ua 1.98 36e3 20e-6] 0.01
}

# ---------------------------------------------------------------------------
# No regulation
# ---------------------------------------------------------------------------

test low_output_gives_no_figure {
    set figures [run_iq {vout 0.6}]
    benchrun::absent $figures iq_ua
    check::equal [string match "*does not regulate*" $benchrun::log] 1
}

test high_output_gives_no_figure {
    set figures [run_iq {vout 1.5}]
    benchrun::absent $figures iq_ua
}

# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

test missing_regulator_fails {
    check::fails {run_iq {} {} "* no regulator\n"}
}

test garbled_value_fails {
    check::fails {run_iq {rq oops}}
}
