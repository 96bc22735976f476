# ---------------------------------------------------------------------------
# test_bench_feedforward.tcl  Cff on a feedforward block of known value
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_harness.tcl]

# The reference units of the stand-in give exactly this
set ::cff_reference [expr {9 * 1.5e-3 * 29e-6 * 29e-6}]

set ::base [list cff $::cff_reference cffn 0]

# The bench instantiates ldo_feedforward itself, so the stand-in goes ahead
# of the bench's text rather than in place of an include
proc run_feedforward {overrides {circuit {}}} {
    if {$circuit eq ""} {
        set circuit [benchrun::standin standin_feedforward.sp]
    }
    foreach {name value} [dict merge $::base $overrides] {
        set circuit [string map [list "{$name}" $value] $circuit]
    }
    set bench [benchrun::text [file join $benchrun::root benches feedforward.sp]]
    dict with benchrun::conditions {}
    set deck [join [list "* feedforward on a stand-in" \
        ".param vdd=$vdd vlogic=$vlogic" ".temp $temp" $circuit $bench] \n]
    benchrun::parse [benchrun::execute bench_feedforward $deck]
}

# MIM units of a deck or schematic, one "parameters" entry each
proc mim_units {path} {
    set units {}
    foreach line [split [benchrun::text $path] \n] {
        if {[regexp {^X\S+\s.*\scap_cmim\s+(.*)$} $line -> parameters]} {
            lappend units [string trim $parameters]
        }
    }
    return [lsort $units]
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test value_and_error {
    set figures [run_feedforward [list cff [expr {0.5 * $::cff_reference}]]]
    check::near [benchrun::figure $figures cff_pf] [expr {0.5e12 * $::cff_reference}] 1e-5
    check::near [benchrun::figure $figures cff_error_pct] -50.0 1e-4
}

test error_of_the_other_sign {
    set figures [run_feedforward [list cff [expr {1.03 * $::cff_reference}]]]
    check::near [benchrun::figure $figures cff_error_pct] 3.0 1e-4
}

test top_plate_capacitance_does_not_enter {
    set figures [run_feedforward {cffn 1e-12}]
    check::near [benchrun::figure $figures cff_pf] [expr {1e12 * $::cff_reference}] 1e-5
    check::near [benchrun::figure $figures cff_error_pct] 0.0 1e-4
}

test reference_is_the_schematic {
    set schematic [mim_units [file join $benchrun::root cells ldo_feedforward.spice]]
    check::equal [mim_units [file join $benchrun::root benches feedforward.sp]] $schematic
    check::equal [llength $schematic] 9
}

# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

test missing_block_fails {
    set circuit [benchrun::standin standin_feedforward.sp]
    regsub {\.subckt ldo_feedforward.*\.ends ldo_feedforward} $circuit "" circuit
    check::fails {run_feedforward {} $circuit}
}

test garbled_value_fails {
    check::fails {run_feedforward {cff oops}}
}
