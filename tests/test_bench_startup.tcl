# ---------------------------------------------------------------------------
# test_bench_startup.tcl  start-up figures on a known output
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_harness.tcl]

# ---- known waveform ---------------------------------------------------------

# VOUT stays at 0 V until START, passes CROSS_LEVEL at CROSS, reaches PEAK
# at PEAK_TIME and returns linearly to FINAL by SETTLE_END.
set ::base {
    start       3u
    cross       8u
    cross_level 1.0
    peak_time   12u
    peak        1.260
    settle_end  20u
    final       1.200
    release     1.5
}

proc run_startup {overrides {conditions {}} {circuit {}}} {
    benchrun::case startup $::base $overrides $conditions $circuit
}

# The bench takes the last sample outside the band, up to one 20 ns step early
proc check_settle {figures expected} {
    check::near [benchrun::figure $figures settle_us] [expr {$expected - 0.010}] 0.011
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test overshoot_then_settle {
    # band of 12 mV entered 6.4 us into the 8 us return from 1.26 V
    set figures [run_startup {}]
    check::near [benchrun::figure $figures vout_peak_v] 1.260 1e-6
    check_settle $figures 18.4
    check::near [benchrun::figure $figures hold_release_vin_v] 1.5 0.001
}

test slow_approach_from_below {
    # 1.0 V at 8 us to 1.2 V at 30 us, band entered at 1.188 V
    set figures [run_startup {peak_time 30u peak 1.200 settle_end 40u}]
    check::near [benchrun::figure $figures vout_peak_v] 1.200 1e-6
    check_settle $figures 28.68
}

test band_follows_final_level {
    # 1 % of 1.1 V is 11 mV, entered 6.533 us into the 8 us return from 1.16 V
    set figures [run_startup {peak 1.160 final 1.100}]
    check_settle $figures 18.533
}

test release_follows_hold_not_time {
    set figures [run_startup {release 1.3}]
    check::near [benchrun::figure $figures hold_release_vin_v] 1.3 0.001
    set figures [run_startup {} {vdd 1.62}]
    check::near [benchrun::figure $figures hold_release_vin_v] 1.5 0.001
    check_settle $figures 18.4
}

# ---------------------------------------------------------------------------
# Bias and reference
# ---------------------------------------------------------------------------

test ratio_against_three_vref {
    set figures [run_startup {}]
    check::near [benchrun::figure $figures vout_ratio] 1.0 1e-4
    # 1.26 V over 3 x 0.42 V, and 1.20 V over 3 x 0.38 V
    set figures [run_startup {peak 1.30 final 1.26} {vref 0.42}]
    check::near [benchrun::figure $figures vout_ratio] 1.0 1e-4
    set figures [run_startup {} {vref 0.38}]
    check::near [benchrun::figure $figures vout_ratio] [expr {1.2/1.14}] 1e-4
}

test ratio_follows_trim_code {
    # code 0111 scales the target by 1 + 7 x 8 mV / 1.2 V, code 1000 by 1 - 8 x 8 mV / 1.2 V
    set figures [run_startup {} {trim2 1 trim1 1 trim0 1}]
    check::near [benchrun::figure $figures vout_ratio] [expr {1.2/1.256}] 1e-4
    set figures [run_startup {} {trim3 1}]
    check::near [benchrun::figure $figures vout_ratio] [expr {1.2/1.136}] 1e-4
}

test settle_timed_from_late_bias {
    # IBIAS arrives at 10 us + 5 us, and the same waveform settles 15 us earlier
    set figures [run_startup {start 18u cross 23u peak_time 27u settle_end 35u} {bias_delay 5u}]
    check_settle $figures 18.4
}

# ---------------------------------------------------------------------------
# No start
# ---------------------------------------------------------------------------

# The bench's meas of the 1.0 V crossing errors out, so the whole run fails
# and signoff gets no settle_us.
test no_start_fails_the_run {
    check::fails {run_startup {cross_level 0.9 peak 0.98 final 0.95}} \
        {*ngspice error*}
    check::equal [regexp {(?n)^settle_us\s*=} $benchrun::log] 0
}

test hold_never_released_fails_the_run {
    check::fails {run_startup {release 2.5}} {*ngspice error*}
}

# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

test missing_hold_fails {
    set circuit [benchrun::standin standin_startup.sp]
    regsub -line {^BHOLD.*$} $circuit "" circuit
    check::fails [list run_startup {} {} $circuit]
}

test garbled_value_fails {
    check::fails {run_startup {peak oops}}
}
