# ---------------------------------------------------------------------------
# test_bench_dropout.tcl  dropout figure on a known output
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_harness.tcl]

# ---- known output -----------------------------------------------------------

# VOUT is LOW_LEVEL at 1.62 V and HIGH_LEVEL at 1.80 V, less ROUT times the
# load current (10 mA and 1 mA at the two points)
set ::base {
    low_level   1.195
    high_level  1.201
    rout        1
    vsg_low     0.95
    vsg_high    0.60
}

proc run_dropout {overrides {circuit {}}} {
    benchrun::case dropout $::base $overrides {} $circuit
}

proc check_points {figures low ref} {
    check::near [benchrun::figure $figures vout_low_v] $low 1e-6
    check::near [benchrun::figure $figures vout_ref_v] $ref 1e-6
    check::near [benchrun::figure $figures vout_drop_mv] [expr {($ref - $low) * 1e3}] 0.001
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test drop_known {
    set figures [run_dropout {}]
    check_points $figures 1.185 1.200
    check::near [benchrun::figure $figures vout_drop_mv] 15 0.001
    check::near [benchrun::figure $figures vin_gate_low_v] 0.95 1e-6
    check::near [benchrun::figure $figures vin_gate_ref_v] 0.60 1e-6
}

test drop_follows_load {
    # 20 mV lost at 10 mA and 2 mV at 1 mA
    set figures [run_dropout {rout 2}]
    check_points $figures 1.175 1.199
}

test higher_at_headroom_is_negative {
    set figures [run_dropout {low_level 1.212 high_level 1.200}]
    check_points $figures 1.202 1.199
    check::near [benchrun::figure $figures vout_drop_mv] -3 0.001
}

# ---------------------------------------------------------------------------
# No regulation at either point
# ---------------------------------------------------------------------------

test low_at_headroom_gives_no_figure {
    set figures [run_dropout {low_level 0.9}]
    benchrun::absent $figures vout_drop_mv
}

test low_at_reference_gives_no_figure {
    set figures [run_dropout {high_level 0.9}]
    benchrun::absent $figures vout_drop_mv
}

test high_at_headroom_gives_no_figure {
    set figures [run_dropout {low_level 1.45}]
    benchrun::absent $figures vout_drop_mv
}

test high_at_reference_gives_no_figure {
    set figures [run_dropout {high_level 1.45}]
    benchrun::absent $figures vout_drop_mv
}

# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

test missing_gate_fails {
    set circuit [benchrun::standin standin_dropout.sp]
    regsub -line {^BGATE.*$} $circuit "" circuit
    check::fails [list run_dropout {} $circuit]
}

test garbled_value_fails {
    check::fails {run_dropout {rout oops}}
}
