# ---------------------------------------------------------------------------
# test_bench_nobias.tcl  output figures with the bias current absent
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_harness.tcl]

# ---- known waveform ---------------------------------------------------------

# VOUT rises linearly to PEAK at PEAK_TIME and falls to FINAL at END_TIME
set ::base {
    peak_time 20u
    peak      0.35
    end_time  60u
    final     0.02
}

proc run_nobias {overrides {conditions {}} {circuit {}}} {
    benchrun::case nobias $::base $overrides $conditions $circuit
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test peak_and_end {
    set figures [run_nobias {}]
    check::near [benchrun::figure $figures vout_max_v] 0.35 1e-6
    check::near [benchrun::figure $figures vout_end_v] 0.02 1e-6
}

test rising_output_peaks_at_the_end {
    # a rail that follows VIN is never below its end value
    set figures [run_nobias {peak 0.5 final 1.62}]
    check::near [benchrun::figure $figures vout_max_v] 1.62 1e-6
    check::near [benchrun::figure $figures vout_end_v] 1.62 1e-6
}

# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

test garbled_value_fails {
    check::fails {run_nobias {peak oops}}
}

# A rail that stays off is the aim here, and reads 0 V through the bench load
test undriven_output_reads_zero {
    set circuit [benchrun::standin standin_nobias.sp]
    regsub -line {^VDRIVE.*$} $circuit "" circuit
    set figures [run_nobias {} {} $circuit]
    check::near [benchrun::figure $figures vout_max_v] 0 1e-6
}

test missing_regulator_fails {
    check::fails [list run_nobias {} {} "* no regulator"]
}
