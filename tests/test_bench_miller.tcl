# ---------------------------------------------------------------------------
# test_bench_miller.tcl  Cc and Rz on a Miller block of known value
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_harness.tcl]

# The reference devices of the stand-in give exactly these
set ::rz_reference 20e3
set ::cc_reference [expr {4 * 1.5e-3 * 15.8e-6 * 15.8e-6}]

set ::base [list rz $::rz_reference cc $::cc_reference cmid 0 cgate 0]

# The bench instantiates ldo_miller itself, so the stand-in goes ahead of
# the bench's text rather than in place of an include
proc run_miller {overrides {circuit {}}} {
    if {$circuit eq ""} {
        set circuit [benchrun::standin standin_miller.sp]
    }
    foreach {name value} [dict merge $::base $overrides] {
        set circuit [string map [list "{$name}" $value] $circuit]
    }
    set bench [benchrun::text [file join $benchrun::root benches miller.sp]]
    dict with benchrun::conditions {}
    set deck [join [list "* miller on a stand-in" \
        ".param vdd=$vdd vlogic=$vlogic" ".temp $temp" $circuit $bench] \n]
    benchrun::parse [benchrun::execute bench_miller $deck]
}

# Kit devices of a deck or schematic, one "device parameters" entry each
proc kit_devices {path} {
    set devices {}
    foreach line [split [benchrun::text $path] \n] {
        if {[regexp {^X\S+\s.*\s(rppd|cap_cmim)\s+(.*)$} $line -> device parameters]} {
            lappend devices "$device [string trim $parameters]"
        }
    }
    return [lsort $devices]
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test values_and_errors {
    set figures [run_miller [list rz 21e3 cc [expr {0.5 * $::cc_reference}]]]
    check::near [benchrun::figure $figures rz_kohm] 21.0 1e-6
    check::near [benchrun::figure $figures cc_pf] [expr {0.5e12 * $::cc_reference}] 1e-6
    check::near [benchrun::figure $figures rz_error_pct] 5.0 1e-4
    check::near [benchrun::figure $figures cc_error_pct] -50.0 1e-4
}

test errors_of_the_other_sign {
    set figures [run_miller [list rz 19e3 cc [expr {1.03 * $::cc_reference}]]]
    check::near [benchrun::figure $figures rz_error_pct] -5.0 1e-4
    check::near [benchrun::figure $figures cc_error_pct] 3.0 1e-4
}

test gate_capacitance_does_not_enter {
    set figures [run_miller {cgate 1e-12}]
    check::near [benchrun::figure $figures rz_error_pct] 0.0 1e-4
    check::near [benchrun::figure $figures cc_error_pct] 0.0 1e-4
}

test middle_capacitance_reads_as_resistance {
    # a share Cp/Cc of the current leaves through the middle node
    set figures [run_miller {cmid 15e-15}]
    check::near [benchrun::figure $figures rz_error_pct] [expr {100 * 15e-15 / $::cc_reference}] 1e-4
    check::near [benchrun::figure $figures cc_error_pct] 0.0 1e-4
}

test reference_is_the_schematic {
    set schematic [kit_devices [file join $benchrun::root cells ldo_miller.spice]]
    check::equal [kit_devices [file join $benchrun::root benches miller.sp]] $schematic
    check::equal [llength $schematic] 5
}

# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

test capacitor_to_ground_fails {
    set circuit [benchrun::standin standin_miller.sp]
    regsub -line {^CC MID VOUT} $circuit "CC MID VSS" circuit
    check::fails {run_miller {} $circuit}
}

test missing_block_fails {
    set circuit [benchrun::standin standin_miller.sp]
    regsub {\.subckt ldo_miller.*\.ends ldo_miller} $circuit "" circuit
    check::fails {run_miller {} $circuit}
}

test garbled_value_fails {
    check::fails {run_miller {rz oops}}
}
