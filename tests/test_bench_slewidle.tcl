# ---------------------------------------------------------------------------
# test_bench_slewidle.tcl  idle transconductance on a known slew drive
# ---------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here bench_harness.tcl]
set ::bench [file join $here .. benches slewidle.sp]
set ::known [file join $here cases slewidle_known.sp]

# ---- deck from the bench's own control block --------------------------------

proc control_block {} {
    set text [benchrun::text $::bench]
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text -> block]} {
        error "no .control block in $::bench"
    }
    return $block
}

set ::base {vout 1.2 gm 0.5u cfeed 0}

proc run_idle {overrides {circuit {}}} {
    if {$circuit eq ""} {
        set circuit [benchrun::text $::known]
    }
    foreach {name value} [dict merge $::base $overrides] {
        set circuit [string map [list "{$name}" $value] $circuit]
    }
    benchrun::parse [benchrun::execute slewidle_bench "$circuit\n[control_block]\n.end"]
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test gm_known {
    set figures [run_idle {}]
    check::near [benchrun::figure $figures idle_gm_us] 0.5 1e-4
    set figures [run_idle {gm 2u}]
    check::near [benchrun::figure $figures idle_gm_us] 2 1e-4
}

test either_sign_reads_as_magnitude {
    set figures [run_idle {gm -0.8u}]
    check::near [benchrun::figure $figures idle_gm_us] 0.8 1e-4
}

test feedthrough_only_at_1meg {
    # 20 fF is 0.126 uS at 1 MHz and 126 pS at 1 kHz
    set figures [run_idle {gm 0 cfeed 20f}]
    check::near [benchrun::figure $figures idle_gm_us] 1.257e-4 1e-6
    check::near [benchrun::figure $figures idle_gm_1meg_us] 0.1257 1e-3
    set figures [run_idle {gm 0.3u cfeed 20f}]
    check::near [benchrun::figure $figures idle_gm_1meg_us] [expr {hypot(0.3, 0.1257)}] 1e-3
}

test fb_offset_known {
    # 1.2 V over 20k and 10k puts FB at 0.4 V, and 1.23 V at 0.41 V
    set figures [run_idle {}]
    check::near [benchrun::figure $figures fb_offset_mv] 0 1e-3
    set figures [run_idle {vout 1.23}]
    check::near [benchrun::figure $figures fb_offset_mv] 10 1e-3
}

# ---------------------------------------------------------------------------
# No regulation
# ---------------------------------------------------------------------------

test low_output_gives_no_figure {
    set figures [run_idle {vout 0.6}]
    benchrun::absent $figures idle_gm_us idle_gm_1meg_us
    check::equal [string match "*does not regulate*" $benchrun::log] 1
}

test high_output_gives_no_figure {
    set figures [run_idle {vout 1.5}]
    benchrun::absent $figures idle_gm_us idle_gm_1meg_us
}

# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

test missing_sense_fails {
    set circuit [benchrun::text $::known]
    regsub -line {^VSENSE.*$} $circuit "RSENSE GATE SLEWOUT 1" circuit
    check::fails [list run_idle {} $circuit]
}

test garbled_value_fails {
    check::fails {run_idle {gm oops}}
}
