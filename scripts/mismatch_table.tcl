# ---------------------------------------------------------------------------
# mismatch_table.tcl  min, mean and sigma of sampled bench figures
# ---------------------------------------------------------------------------

namespace eval mismatch {}

# Every "name = number" line of one run's ngspice log, as a dict
proc mismatch::figures {log} {
    set file [open $log]
    set text [read $file]
    close $file

    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$log: $name is \"$value\", not a number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Run folders of one corner and condition, sample 1 to N, from a signoff sim
# of BENCH with --samples (folder names end in _sample_N)
proc mismatch::collect {spec bench prefix} {
    set folders [glob -nocomplain -types d -directory [file join $spec $bench] ${prefix}_sample_*]
    if {![llength $folders]} {
        error "no sample folders ${prefix}_sample_* under [file join $spec $bench]"
    }

    set values {}
    foreach folder $folders {
        set log [file join $folder run.log]
        if {![file exists $log]} {
            error "$folder has no run.log"
        }
        dict for {name value} [figures $log] {
            dict lappend values $name $value
        }
    }

    # a figure missing from any sample is an error, not a smaller sample
    set count [llength $folders]
    dict for {name list} $values {
        if {[llength $list] != $count} {
            error "$name is in [llength $list] of $count samples"
        }
    }
    return [list $count $values]
}

# Population statistics of one list
proc mismatch::stats {list} {
    set count [llength $list]
    set sum 0.0
    foreach value $list {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $list {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    list [tcl::mathfunc::min {*}$list] $mean [expr {sqrt($squares / $count)}] \
        [tcl::mathfunc::max {*}$list]
}

# Every figure of the samples when no names are given
proc mismatch::table {spec bench prefix {names {}}} {
    lassign [collect $spec $bench $prefix] count values
    if {![llength $names]} {
        set names [lsort [dict keys $values]]
    }
    set lines {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no $name in the samples of $bench $prefix"
        }
        lassign [stats [dict get $values $name]] least mean sigma most
        lappend lines [format "%-10s %-40s %-22s %3d %12.5g %12.5g %12.5g %12.5g" \
            $bench $prefix $name $count $least $mean $sigma $most]
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# tclsh scripts/mismatch_table.tcl SPEC BENCH PREFIX [FIGURE ...]
if {[info exists argv0] && [file tail $argv0] eq "mismatch_table.tcl"} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/mismatch_table.tcl SPEC BENCH PREFIX \[FIGURE ...\]"
        exit 2
    }
    if {[catch {mismatch::table {*}[lrange $argv 0 2] [lrange $argv 3 end]} result]} {
        puts stderr "mismatch_table: $result"
        exit 1
    }
    puts $result
}
