# ---------------------------------------------------------------------------
# test_bench_divider.tcl  tap error on a divider with a known error
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_harness.tcl]

set ::base {
    error   0
    rstring 45k
}

# The bench instantiates ldo_divider itself, so the stand-in goes ahead of
# the bench's text rather than in place of an include. The code replaces the
# bench's own .param line, as signoff's "at" does.
proc run_divider {overrides {conditions {}} {circuit {}} {code 0}} {
    if {$circuit eq ""} {
        set circuit [benchrun::standin standin_divider.sp]
    }
    foreach {name value} [dict merge $::base $overrides] {
        set circuit [string map [list "{$name}" $value] $circuit]
    }
    set bench [benchrun::text [file join $benchrun::root benches divider.sp]]
    if {![regsub -line {^\.param code=0$} $bench ".param code=$code" bench]} {
        error "divider.sp holds no line \".param code=0\""
    }
    set conditions [dict merge $benchrun::conditions $conditions]
    dict with conditions {}
    set deck [join [list "* divider on a stand-in" \
        ".param vdd=$vdd vlogic=$vlogic" ".temp $temp" $circuit $bench] \n]
    benchrun::parse [benchrun::execute bench_divider $deck]
}

proc run_code {code overrides {conditions {}}} {
    run_divider $overrides $conditions {} $code
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test error_known_at_zero {
    set figures [run_divider {error 0.0005}]
    check::near [benchrun::figure $figures tap_error_mv] 0.5 1e-6
    check::near [benchrun::figure $figures ratio] [expr {0.4 / 1.2005}] 1e-6
}

test error_sign_and_end_codes {
    set figures [run_code 7 {error -0.0003}]
    check::near [benchrun::figure $figures tap_error_mv] -0.3 1e-6
    check::near [benchrun::figure $figures ratio] [expr {0.4 / (1.256 - 0.0003)}] 1e-6
    set figures [run_code -8 {error 0.0011}]
    check::near [benchrun::figure $figures tap_error_mv] 1.1 1e-6
    check::near [benchrun::figure $figures ratio] [expr {0.4 / (1.136 + 0.0011)}] 1e-6
}

test code_bits_at_both_logic_levels {
    # a bit read wrong would move the figure by a multiple of 8 mV
    foreach code {-1 5 -6} {
        set figures [run_code $code {error 0.0002} {vlogic 1.08}]
        check::near [benchrun::figure $figures tap_error_mv] 0.2 1e-6
    }
    set figures [run_code -5 {error 0.0002} {vlogic 1.32}]
    check::near [benchrun::figure $figures tap_error_mv] 0.2 1e-6
}

test source_impedance_does_not_enter {
    # a heavier string load drops VOUT across the 10 Ohm source, not the ratio
    set figures [run_divider {error 0.0005 rstring 500}]
    check::near [benchrun::figure $figures tap_error_mv] 0.5 1e-6
}

# ---------------------------------------------------------------------------
# Off the string
# ---------------------------------------------------------------------------

test undriven_fb_gives_no_figure {
    set circuit [benchrun::standin standin_divider.sp]
    regsub -line {^BFB.*$} $circuit "" circuit
    set figures [run_divider {} {} $circuit]
    benchrun::absent $figures ratio tap_error_mv
    check::equal [string match "*off the string*" $benchrun::log] 1
}

test fb_on_vout_gives_no_figure {
    set circuit [benchrun::standin standin_divider.sp]
    regsub -line {^BFB.*$} $circuit "RFB FB VOUT 1" circuit
    set figures [run_divider {} {} $circuit]
    benchrun::absent $figures ratio tap_error_mv
}

# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

test missing_divider_fails {
    check::fails {run_divider {} {} "* no divider"}
}

test garbled_value_fails {
    check::fails {run_divider {error oops}}
}
