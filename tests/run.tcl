# ---------------------------------------------------------------------------
# run.tcl  runner for the tests/test_*.tcl files
# ---------------------------------------------------------------------------

namespace eval ::testrun {

    # Loaded into each test file's interpreter
    variable helpers {
        namespace eval ::check {}

        proc ::check::equal {actual expected} {
            if {[string is double -strict $actual] && [string is double -strict $expected]} {
                set same [expr {$actual == $expected}]
            } else {
                set same [expr {$actual eq $expected}]
            }
            if {!$same} {
                error "expected \"$expected\", got \"$actual\""
            }
        }

        proc ::check::near {actual expected tolerance} {
            if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
                error "expected $expected within $tolerance, got \"$actual\""
            }
        }

        proc ::check::relative {actual expected tolerance} {
            if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance * abs($expected)} {
                error "expected $expected within [expr {$tolerance * 100}] %, got \"$actual\""
            }
        }

        proc ::check::fails {script {pattern *}} {
            if {![catch {uplevel 1 $script} message]} {
                error "no error from {$script}, which returned \"$message\""
            }
            if {![string match $pattern $message]} {
                error "error from {$script} was \"$message\", not \"$pattern\""
            }
            return $message
        }

        set ::tests {}
        proc test {name body} {
            lappend ::tests $name $body
        }
    }
}

# ---------------------------------------------------------------------------
# Run every test of every file
# ---------------------------------------------------------------------------

# Known misses, one a line: file, test and the reason
proc ::testrun::misses {folder} {
    set misses {}
    set path [file join $folder misses]
    if {![file exists $path]} {
        return $misses
    }
    set file [open $path]
    foreach line [split [read $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $line -> label name reason]} {
            close $file
            error "$path: cannot read \"$line\""
        }
        dict set misses "$label $name" $reason
    }
    close $file
    return $misses
}

# Each file gets its own interpreter with exit hidden, so that a test can
# neither leak into the next file nor end the whole run. A failing test that
# tests/misses lists is printed as a miss and does not count as a failure.
proc ::testrun::run {folder} {
    variable helpers
    set passed 0
    set failed 0
    set missed 0
    set misses [misses $folder]
    set seen   {}

    set files [lsort [glob -nocomplain -directory $folder test_*.tcl]]
    if {![llength $files]} {
        puts "FAIL  no test_*.tcl in $folder"
        return {0 1 0}
    }

    foreach path $files {
        set label [file tail $path]
        set child [interp create]
        $child hide exit

        if {[catch {$child eval $helpers; $child eval [list source $path]} message]} {
            puts "FAIL  $label: $message"
            incr failed
            interp delete $child
            continue
        }

        set tests [$child eval {set ::tests}]
        if {![llength $tests]} {
            puts "FAIL  $label: holds no test"
            incr failed
        }
        foreach {name body} $tests {
            set key "$label $name"
            lappend seen $key
            set listed [dict exists $misses $key]
            if {[catch {$child eval [list apply [list {} $body]]} message]} {
                if {$listed} {
                    puts "MISS  $key: $message ([dict get $misses $key])"
                    incr missed
                } else {
                    puts "FAIL  $key: $message"
                    incr failed
                }
            } else {
                if {$listed} {
                    puts "PASS  $key, listed as a miss in tests/misses, which should drop it"
                } else {
                    puts "PASS  $key"
                }
                incr passed
            }
        }
        interp delete $child
    }

    foreach key [dict keys $misses] {
        if {$key ni $seen} {
            puts "FAIL  tests/misses lists $key, which is no test"
            incr failed
        }
    }
    return [list $passed $failed $missed]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign [testrun::run [file dirname [info script]]] passed failed missed
    puts "$missed listed misses"
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0 || $passed == 0}]
}
