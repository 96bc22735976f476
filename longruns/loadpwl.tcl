# ---------------------------------------------------------------------------
# loadpwl.tcl  seeded pseudo-random load-step sequence
# ---------------------------------------------------------------------------

namespace eval ::loadpwl {
    variable seed   12345
    variable count  1000
    variable low    100e-6
    variable high   10e-3
    variable lead   20e-6
    variable edge   1e-6
    variable dwell  10e-6
}

# Park and Miller's minimal standard generator, written out so that the
# sequence does not depend on the Tcl build
proc ::loadpwl::random {stateName} {
    upvar 1 $stateName state
    set state [expr {($state * 16807) % 2147483647}]
    return [expr {$state / 2147483647.0}]
}

# count + 1 levels drawn log-uniformly between low and high, so that every
# decade of load is stepped as often
proc ::loadpwl::levels {seed count low high} {
    if {![string is integer -strict $seed] || $seed < 1 || $seed >= 2147483647} {
        error "loadpwl: seed \"$seed\" must be an integer from 1 to 2147483646"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "loadpwl: count \"$count\" must be a positive integer"
    }
    if {![string is double -strict $low] || ![string is double -strict $high] || !($low > 0) || !($high > $low)} {
        error "loadpwl: levels $low to $high are not a range"
    }
    set state $seed
    set levels {}
    while {[llength $levels] <= $count} {
        set level [expr {$low * pow($high / $low, [random state])}]
        if {![llength $levels] || $level != [lindex $levels end]} {
            lappend levels $level
        }
    }
    return $levels
}

# Edges as {start from to}, the first after the lead-in, one every edge + dwell
proc ::loadpwl::edges {levels lead edge dwell} {
    set edges {}
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set start [expr {$lead + ($k - 1) * ($edge + $dwell)}]
        lappend edges [list $start [lindex $levels [expr {$k - 1}]] [lindex $levels $k]]
    }
    return $edges
}

proc ::loadpwl::stop {edges edge dwell} {
    return [expr {[lindex $edges end 0] + $edge + $dwell}]
}

# PWL source of the load current, in amperes as volts on LOADSET
proc ::loadpwl::source_text {edges edge stop title} {
    set lines [list "* $title" "VLOAD LOADSET 0 PWL("]
    lappend lines [format "+ 0 %.6e" [lindex $edges 0 1]]
    foreach item $edges {
        lassign $item start from to
        lappend lines [format "+ %.9e %.6e %.9e %.6e" $start $from [expr {$start + $edge}] $to]
    }
    lappend lines [format "+ %.9e %.6e )" $stop [lindex $edges end 2]]
    return "[join $lines \n]\n"
}

proc ::loadpwl::edge_text {edges title} {
    set lines [list "# $title" "# start (s), load before (A), load after (A)"]
    foreach item $edges {
        lappend lines [format "%.9e %.6e %.6e" {*}$item]
    }
    return "[join $lines \n]\n"
}

# Writes load.sp and edges.txt into folder and returns the stop time
proc ::loadpwl::write {folder {seed ""} {count ""}} {
    variable low
    variable high
    variable lead
    variable edge
    variable dwell
    if {$seed eq ""} {
        set seed $::loadpwl::seed
    }
    if {$count eq ""} {
        set count $::loadpwl::count
    }
    set edges [edges [levels $seed $count $low $high] $lead $edge $dwell]
    set stop [stop $edges $edge $dwell]
    set title "written by longruns/loadpwl.tcl, seed $seed, $count steps"
    file mkdir $folder
    foreach {name text} [list load.sp [source_text $edges $edge $stop $title] \
            edges.txt [edge_text $edges $title]] {
        set file [open [file join $folder $name] w]
        puts -nonewline $file $text
        close $file
    }
    return $stop
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 1 || [llength $::argv] > 3} {
        puts stderr "usage: tclsh longruns/loadpwl.tcl FOLDER ?SEED? ?COUNT?"
        exit 2
    }
    if {[catch {puts [loadpwl::write {*}$::argv]} message]} {
        puts stderr $message
        exit 1
    }
}
