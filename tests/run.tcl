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

# Each file gets its own interpreter with exit hidden, so that a test can
# neither leak into the next file nor end the whole run.
proc ::testrun::run {folder} {
    variable helpers
    set passed 0
    set failed 0

    set files [lsort [glob -nocomplain -directory $folder test_*.tcl]]
    if {![llength $files]} {
        puts "FAIL  no test_*.tcl in $folder"
        return {0 1}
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
            if {[catch {$child eval [list apply [list {} $body]]} message]} {
                puts "FAIL  $label $name: $message"
                incr failed
            } else {
                puts "PASS  $label $name"
                incr passed
            }
        }
        interp delete $child
    }
    return [list $passed $failed]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign [testrun::run [file dirname [info script]]] passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0 || $passed == 0}]
}
