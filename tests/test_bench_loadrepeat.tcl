# ---------------------------------------------------------------------------
# test_bench_loadrepeat.tcl  repeated-edge figures on a known output
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_harness.tcl]

# ---- known waveform ---------------------------------------------------------

set ::base {
    light      1.200
    heavy      1.195
    dip1       1.080
    dip2       1.060
    dip3       1.100
    peak1      1.270
    peak2      1.250
    peak3      1.290
    ring_heavy 0.002
    ring_light 0.0005
}

proc run_repeat {overrides {circuit {}}} {
    benchrun::case loadrepeat $::base $overrides {} $circuit
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test extremes_known {
    set figures [run_repeat {}]
    check::near [benchrun::figure $figures repeat_peak_v] 1.290 1e-6
    check::near [benchrun::figure $figures repeat_undershoot_mv] 140 0.01
}

test extremes_in_either_order {
    # the worst edge first, then the worst edge in the middle
    set figures [run_repeat {peak1 1.310 dip1 1.040}]
    check::near [benchrun::figure $figures repeat_peak_v] 1.310 1e-6
    check::near [benchrun::figure $figures repeat_undershoot_mv] 160 0.01
    set figures [run_repeat {peak2 1.305 dip3 1.020}]
    check::near [benchrun::figure $figures repeat_peak_v] 1.305 1e-6
    check::near [benchrun::figure $figures repeat_undershoot_mv] 180 0.01
}

test undershoot_from_the_light_level {
    set figures [run_repeat {light 1.210 heavy 1.205}]
    check::near [benchrun::figure $figures repeat_undershoot_mv] 150 0.01
}

test ringing_known {
    # peak-to-peak is twice the amplitude of each sine
    set figures [run_repeat {}]
    check::near [benchrun::figure $figures ringing_heavy_mv] 4 0.01
    check::near [benchrun::figure $figures ringing_light_mv] 1 0.01
    set figures [run_repeat {ring_heavy 0.0005 ring_light 0.003}]
    check::near [benchrun::figure $figures ringing_heavy_mv] 1 0.01
    check::near [benchrun::figure $figures ringing_light_mv] 6 0.01
}

test quiet_output_rings_not {
    set figures [run_repeat {ring_heavy 0 ring_light 0}]
    check::near [benchrun::figure $figures ringing_heavy_mv] 0 1e-6
    check::near [benchrun::figure $figures ringing_light_mv] 0 1e-6
}

# ---------------------------------------------------------------------------
# No regulation before the first edge
# ---------------------------------------------------------------------------

test low_output_gives_no_figures {
    set figures [run_repeat {light 0.900 heavy 0.890}]
    benchrun::absent $figures repeat_peak_v repeat_undershoot_mv \
        ringing_heavy_mv ringing_light_mv
    check::equal [string match "*does not regulate*" $benchrun::log] 1
}

test high_output_gives_no_figures {
    set figures [run_repeat {light 1.450 heavy 1.440}]
    benchrun::absent $figures repeat_peak_v repeat_undershoot_mv \
        ringing_heavy_mv ringing_light_mv
}

# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

test missing_regulator_fails {
    check::fails {run_repeat {} "* no regulator\n"}
}

test garbled_value_fails {
    check::fails {run_repeat {peak1 oops}}
}
