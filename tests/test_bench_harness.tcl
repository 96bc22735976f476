# ---------------------------------------------------------------------------
# test_bench_harness.tcl  stand-in deck and ngspice output reading
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_harness.tcl]

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

test deck_replaces_top_cell {
    set deck [benchrun::deck iq "XSTANDIN {level}" {level 1.2} {vdd 1.62 vlogic 1.08 temp -40}]
    set lines [split $deck \n]
    check::equal [lindex $lines 1] ".param vdd=1.62 vlogic=1.08"
    check::equal [lindex $lines 2] ".temp -40"
    set bench [benchrun::text [file join $benchrun::root benches iq.sp]]
    set bench [string map [list $benchrun::include "XSTANDIN 1.2"] $bench]
    check::equal [join [lrange $lines 3 end] \n] $bench
}

test deck_without_top_cell_fails {
    # loop.sp wires the leaves itself
    check::fails {benchrun::deck loop "" {} {vdd 1.8 vlogic 1.2 temp 27}} {*not one}
}

test missing_files_fail {
    check::fails {benchrun::deck no_such_bench "" {} {vdd 1.8 vlogic 1.2 temp 27}}
    check::fails {benchrun::standin standin_no_such_case.sp}
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

test figures_read {
    set output "vout_v = 1.2000e+00\nrise_s              =  8.377994e-06\n"
    append output "vout_min_v          =  1.050000e+00 at=  2.100000e-05\n"
    append output "v(vout) = 8.000000e-01\nNo. of Data Rows : 12\n"
    set figures [benchrun::parse $output]
    check::equal [dict keys $figures] {vout_v rise_s vout_min_v}
    check::equal [benchrun::figure $figures vout_min_v] 1.050000e+00
}

test error_line_fails {
    check::fails {benchrun::parse "vout_v = 1.2\nError: measure  rise_s  when(WHEN) : out of interval\n"}
    check::fails {benchrun::parse "  error on line 4\n"}
}

test figure_twice_fails {
    check::fails {benchrun::parse "settle_us = 1.0\nsettle_us = 2.0\n"} {*printed as*}
}

test missing_or_garbled_figure_fails {
    set figures [benchrun::parse "a_mv = nan\nb_mv = -inf\nc_mv = 1.2.3\nd_mv = 4\n"]
    check::fails {benchrun::figure $figures a_mv} {*not a number}
    check::fails {benchrun::figure $figures b_mv} {*not a number}
    check::fails {benchrun::figure $figures c_mv} {*not a number}
    check::fails {benchrun::figure $figures e_mv} {no e_mv*}
    check::equal [benchrun::figure $figures d_mv] 4
    check::fails {benchrun::absent $figures e_mv d_mv}
}
