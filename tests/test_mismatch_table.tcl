# ---------------------------------------------------------------------------
# test_mismatch_table.tcl  statistics of sampled bench figures
# ---------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. scripts mismatch_table.tcl]
set ::spec [file normalize [file join $here .. build tests mismatch_table]]

# One run folder a sample, each log holding the given "name = value" lines
proc write_samples {samples} {
    file delete -force $::spec
    set index 0
    foreach lines $samples {
        incr index
        set folder [file join $::spec loop tt_iload_0_sample_$index]
        file mkdir $folder
        set file [open [file join $folder run.log] w]
        puts $file "Circuit: stand-in"
        foreach {name value} $lines {
            puts $file "$name = $value"
        }
        puts $file "Note: Simulation executed from .control section"
        close $file
    }
}

proc row {name} {
    lassign [mismatch::collect $::spec loop tt_iload_0] count values
    list $count {*}[mismatch::stats [dict get $values $name]]
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test mean_and_sigma {
    write_samples {{pm 1} {pm 2} {pm 3} {pm 4}}
    lassign [row pm] count least mean sigma most
    check::equal $count 4
    check::near $least 1 1e-12
    check::near $mean 2.5 1e-12
    check::near $sigma [expr {sqrt(1.25)}] 1e-12
    check::near $most 4 1e-12
}

test extremes_in_either_order {
    write_samples {{pm 47.5} {pm 46.2}}
    lassign [row pm] count least mean sigma most
    check::near $least 46.2 1e-12
    check::near $most 47.5 1e-12
    write_samples {{pm 46.2} {pm 47.5}}
    lassign [row pm] count least mean sigma most
    check::near $least 46.2 1e-12
    check::near $most 47.5 1e-12
    check::near $sigma 0.65 1e-12
}

test figures_kept_apart {
    write_samples {{pm 45 gm 10} {pm 47 gm 14}}
    lassign [row gm] count least mean
    check::near $mean 12 1e-12
    lassign [row pm] count least mean
    check::near $mean 46 1e-12
}

test every_figure_without_names {
    write_samples {{pm 45 gm 10} {pm 47 gm 14}}
    set lines [split [mismatch::table $::spec loop tt_iload_0] \n]
    check::equal [llength $lines] 2
    check::equal [lindex [lindex $lines 0] 2] gm
    check::near [lindex [lindex $lines 0] 5] 12 1e-9
    check::equal [lindex [lindex $lines 1] 2] pm
}

# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

test missing_figure_in_one_sample_fails {
    write_samples {{pm 45 gm 10} {pm 47}}
    check::fails {mismatch::collect $::spec loop tt_iload_0} {*gm is in 1 of 2 samples*}
}

test garbled_value_fails {
    write_samples {{pm 45} {pm 4x7}}
    check::fails {mismatch::collect $::spec loop tt_iload_0} {*not a number*}
}

test no_samples_fails {
    write_samples {}
    check::fails {mismatch::collect $::spec loop tt_iload_0} {*no sample folders*}
}

test missing_log_fails {
    write_samples {{pm 45}}
    file delete [file join $::spec loop tt_iload_0_sample_1 run.log]
    check::fails {mismatch::collect $::spec loop tt_iload_0} {*has no run.log*}
}
