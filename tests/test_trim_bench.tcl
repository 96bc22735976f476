# ---------------------------------------------------------------------------
# test_trim_bench.tcl  trim bench output reading and figures
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] .. benches trim.tcl]

set ::cases [file join [file dirname [info script]] cases]

proc case {name} {
    set file [open [file join $::cases $name]]
    set text [read $file]
    close $file
    return $text
}

# The divider of trim_divider.sp has tc1 = 1e-3 on its upper resistor
proc divider {temp} {
    return [expr {2.4 / (2.0 + 1e-3 * ($temp - 27))}]
}

# ---------------------------------------------------------------------------
# Known answer
# ---------------------------------------------------------------------------

test divider_known_answer {
    set op [case trim_divider_op.txt]
    check::equal [trimbench::temperatures $op] 27.0
    check::near [trimbench::scalar $op v(vout)] 1.2 1e-9

    set down [trimbench::sweep [case trim_divider_down.txt] 27 -40]
    set up   [trimbench::sweep [case trim_divider_up.txt] 27 125]
    check::equal [llength $down] 68
    check::equal [llength $up] 99
    foreach point [concat $down $up] {
        lassign $point temp vout
        check::near $vout [divider $temp] 1e-9
    }

    # 41.59 mV high at -40 C, 56.05 mV low at 125 C
    lassign [trimbench::worst $down 1.2] error_mv temp
    check::near $error_mv 41.5934 1e-3
    check::equal $temp -40.0
    lassign [trimbench::worst [concat $down $up] 1.2] error_mv temp
    check::near $error_mv 56.0534 1e-3
    check::equal $temp 125.0
}

# ---------------------------------------------------------------------------
# Worst error in either order
# ---------------------------------------------------------------------------

test worst_first_and_last {
    set low  {-40 1.1905}
    set high {27 1.2030}
    set near {125 1.2010}
    foreach points [list [list $low $high $near] [list $high $near $low]] {
        lassign [trimbench::worst $points 1.2] error_mv temp
        check::near $error_mv 9.5 1e-9
        check::equal $temp -40.0
    }

    set points [concat [trimbench::sweep [case trim_divider_down.txt] 27 -40] \
            [trimbench::sweep [case trim_divider_up.txt] 27 125]]
    lassign [trimbench::worst [lreverse $points] 1.2] error_mv temp
    check::near $error_mv 56.0534 1e-3
    check::equal $temp 125.0
}

test worst_garbled {
    check::fails {trimbench::worst {} 1.2}
    check::fails {trimbench::worst {{27 1.2} {-40 x}} 1.2}
    check::fails {trimbench::worst {{27 1.2} {-40 NaN}} 1.2}
}

# ---------------------------------------------------------------------------
# Cover margin
# ---------------------------------------------------------------------------

test cover_margin_known {
    # VOUT0 (V)         margin (mV)
    set expected {
        1.200           56.0
        1.21            54.0826
        1.19            45.9160
        1.264           3.2405
        1.139           -8.2669
        1.272           -3.9245
    }
    foreach {vout0 margin} $expected {
        check::near [trimbench::cover_margin $vout0] $margin 1e-3
    }
    check::near [trimbench::cover_margin [expr {1.44 / 1.256}]] 0.0 1e-9
}

test cover_margin_garbled {
    foreach vout0 {"" abc 0 -1.2 NaN Inf 1.2V} {
        check::fails [list trimbench::cover_margin $vout0]
    }
}

test choose_code {
    check::equal [trimbench::choose 1.200] {0 0}
    check::equal [trimbench::choose 1.144] {7 0}
    check::equal [trimbench::choose 1.264] {-8 0}
    check::equal [trimbench::choose 1.139] {0 1}
    check::equal [trimbench::choose 1.273] {0 1}
    check::fails {trimbench::choose -22.3} "*positive*"
    check::fails {trimbench::choose ""}
}

# ---------------------------------------------------------------------------
# Faults
# ---------------------------------------------------------------------------

test faults_found {
    set found [ngspicelog::faults [case trim_failed_op.txt]]
    check::equal [llength $found] 5
    check::equal [lindex $found 0] "Error: Transient op failed, timestep too small"
    check::equal [lindex $found 2] {doAnalyses: OP:  Timestep too small; trouble with node "vref"}

    # a transient op that converged is judged by its VOUT instead
    check::equal [ngspicelog::faults [case trim_transient_op.txt]] {}
}

test regulating_window {
    check::equal [trimbench::regulates 1.2] 1.2
    check::equal [trimbench::regulates 1.0] 1.0
    check::fails {trimbench::regulates -22.3} "*not regulated*"
    check::fails {trimbench::regulates 0.003} "*not regulated*"
    check::fails {trimbench::regulates 1.45} "*not regulated*"
    check::fails {trimbench::regulates 1.2x}
}

test faults_clean {
    foreach name {trim_clean_stderr.txt trim_divider_op.txt trim_divider_down.txt trim_divider_up.txt} {
        check::equal [ngspicelog::faults [case $name]] {}
    }
}

# ---------------------------------------------------------------------------
# Missing or garbled output
# ---------------------------------------------------------------------------

test sweep_garbled {
    check::fails {trimbench::sweep [case trim_truncated.txt] 27 -40} "*rows*"
    check::fails {trimbench::sweep [case trim_garbled_row.txt] 27 -40} "*unreadable*"
    check::fails {trimbench::sweep [case trim_skipped_row.txt] 27 -40} "*row 42 follows row 40*"
    check::fails {trimbench::sweep [case trim_divider_down.txt] 27 125} "*not from 27 to 125*"
    check::fails {trimbench::sweep [case trim_divider_op.txt] 27 -40} "*no sweep table*"
    check::fails {trimbench::sweep "" 27 -40} "*no sweep table*"
}

test scalar_garbled {
    set op [case trim_divider_op.txt]
    check::fails {trimbench::scalar [case trim_nan_op.txt] v(vout)} "*not a number*"
    check::fails {trimbench::scalar [case trim_failed_op.txt] v(vout)} "*0 times*"
    check::fails {trimbench::scalar [case trim_divider_down.txt] v(vout)} "*0 times*"
    check::fails {trimbench::scalar "$op\n$op" v(vout)} "*2 times*"
    check::fails {trimbench::scalar "" v(vout)}
}

test temperatures_read {
    check::equal [trimbench::temperatures [case trim_failed_op.txt]] 27.0
    check::equal [trimbench::temperatures [case trim_transient_op.txt]] -40.0
    check::equal [trimbench::temperatures ""] {}
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

test deck_text {
    set lines [split [trimbench::deck /run/header.spice /run/cells.spice] \n]
    check::equal [string match {[.*]*} [lindex $lines 0]] 0
    check::equal [lindex $lines 1] {.include "/run/header.spice"}
    check::equal [lindex $lines 2] {.include "/run/cells.spice"}
    check::equal [lsearch -inline -regexp $lines {^XDUT }] \
            "XDUT VIN 0 VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0 cahoot_rail"
    check::equal [llength [lsearch -all -regexp $lines {^RT\d +DRIVE\d +TRIM\d +1k$}]] 4
    check::equal [lindex [lsearch -inline -all -regexp $lines {\S}] end] .end
}
