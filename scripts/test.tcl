# ---------------------------------------------------------------------------
# test.tcl  own tests and signoff runs, one verdict
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join tests run.tcl]

set passed 0
set failed 0
set open   0

proc section {title} {
    puts ""
    puts [string repeat - 75]
    puts $title
    puts [string repeat - 75]
    flush stdout
}

proc fail {message} {
    puts "FAIL  $message"
    incr ::failed
}

# ---------------------------------------------------------------------------
# Signoff run
# ---------------------------------------------------------------------------

# Streams the run and returns its last non-blank line and exit status. Only
# stdout is read for the verdict, and stderr goes straight to the console.
proc signoff_run {config} {
    set channel [open |[list signoff run $config < /dev/null 2>@ stderr] r]
    set last ""
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[string trim $line] ne ""} {
            set last [string trim $line]
        }
    }

    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set status [lindex $code 2]
            }
            CHILDKILLED {
                set status "killed by [lindex $code 2]"
            }
            default {
                set status "crashed: $message"
            }
        }
    }
    return [list $last $status]
}

# ---------------------------------------------------------------------------
# Own tests
# ---------------------------------------------------------------------------

section "Own tests (tests/test_*.tcl)"
if {[catch {testrun::run tests} counts]} {
    fail "tests/run.tcl: $counts"
} else {
    lassign $counts own_passed own_failed own_missed
    incr passed $own_passed
    incr failed $own_failed
    puts "$own_missed listed misses, which tests/misses explains"
}

# ---------------------------------------------------------------------------
# Configurations
# ---------------------------------------------------------------------------

section "Configurations"

# corners.toml and the *.limits.toml files are included by the others and are
# not configurations of their own
set files          [lsort [glob -nocomplain -directory signoff *.toml]]
set configurations {}
foreach path $files {
    set tail [file tail $path]
    if {$tail ne "corners.toml" && ![string match *.limits.toml $tail]} {
        lappend configurations $path
    }
}

foreach path $files {
    if {$path in $configurations} {
        puts "run       $path"
    } else {
        puts "included  $path"
    }
}
if {![llength $configurations]} {
    fail "no configuration found in signoff/"
}

section "Open items (signoff/pending)"
if {[file exists signoff/pending]} {
    set file [open signoff/pending]
    puts -nonewline [read $file]
    close $file
} else {
    puts "There is no signoff/pending, so no item is open."
}

# ---------------------------------------------------------------------------
# Signoff runs
# ---------------------------------------------------------------------------

set verdicts {}
foreach config $configurations {
    section "signoff run $config"
    if {[auto_execok signoff] eq ""} {
        set result [list "" "signoff is not on PATH"]
    } elseif {[catch {signoff_run $config} result]} {
        set result [list "" "could not start: $result"]
    }
    lassign $result last status

    if {$status eq "0" && [regexp {^SIGNOFF PASS(\s|$)} $last]} {
        set verdict "PASS  signoff $config: $last"
        incr passed
    } elseif {$status eq "0" && [regexp {^SIGNOFF OPEN(\s|$)} $last]} {
        # every failure stands in signoff/pending, which does not fail CI
        set verdict "OPEN  signoff $config: $last"
        incr open
    } else {
        if {$last eq ""} {
            set last "no output"
        }
        set verdict "FAIL  signoff $config: $last (exit status $status)"
        incr failed
    }
    puts $verdict
    lappend verdicts $verdict
}

# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

section "Summary"
foreach verdict $verdicts {
    puts $verdict
}
if {$passed + $failed + $open == 0} {
    fail "no test ran"
}
puts "$passed passed, $open open, $failed failed"
exit [expr {$failed > 0}]
