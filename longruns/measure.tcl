# ---------------------------------------------------------------------------
# measure.tcl  step statistics and ripple figures from waveforms
# ---------------------------------------------------------------------------

namespace eval ::measure {
    # limits of the specification's load-step rows
    variable band           0.012
    variable undershoot_max 0.300
    variable peak_max       1.32
    variable settling_max   5e-6
}

proc ::measure::number {word where} {
    if {![string is double -strict $word] || $word != $word || abs($word) == Inf} {
        error "measure: $where holds \"$word\", not a number"
    }
    return [expr {double($word)}]
}

proc ::measure::lines {path} {
    if {![file exists $path]} {
        error "measure: $path does not exist"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return [split $text \n]
}

# ---------------------------------------------------------------------------
# Reading files
# ---------------------------------------------------------------------------

# A wrdata file with one time column (wr_singlescale), as a list of columns.
# Every line must hold exactly count numbers and time must rise.
proc ::measure::read_waveform {path count} {
    if {![file exists $path]} {
        error "measure: $path does not exist"
    }
    for {set index 0} {$index < $count} {incr index} {
        set column($index) {}
    }
    set previous -Inf
    set row 0
    set file [open $path]
    while {[gets $file line] >= 0} {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {[llength $words] != $count} {
            close $file
            error "measure: $path line $row holds [llength $words] values, not $count"
        }
        set index 0
        foreach word $words {
            if {![string is double -strict $word] || $word != $word || abs($word) == Inf} {
                close $file
                error "measure: $path line $row holds \"$word\", not a number"
            }
            lappend column($index) [expr {double($word)}]
            incr index
        }
        if {[lindex $words 0] <= $previous} {
            close $file
            error "measure: $path line $row goes back in time"
        }
        set previous [lindex $words 0]
    }
    close $file
    if {[llength $column(0)] < 2} {
        error "measure: $path holds no waveform"
    }
    set columns {}
    for {set index 0} {$index < $count} {incr index} {
        lappend columns $column($index)
    }
    return $columns
}

# Edge list of the load generator: start time, level before and level after
proc ::measure::read_edges {path} {
    set edges {}
    set previous -Inf
    set row 0
    foreach line [lines $path] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            error "measure: $path line $row holds [llength $words] values, not 3"
        }
        lassign $words start from to
        set start [number $start "$path line $row"]
        set from  [number $from "$path line $row"]
        set to    [number $to "$path line $row"]
        if {$start <= $previous} {
            error "measure: $path line $row is not later than the edge before"
        }
        if {$from == $to} {
            error "measure: $path line $row does not change the load"
        }
        set previous $start
        lappend edges [list $start $from $to]
    }
    if {![llength $edges]} {
        error "measure: $path holds no edge"
    }
    return $edges
}

# ---------------------------------------------------------------------------
# Waveform helpers
# ---------------------------------------------------------------------------

# First index whose time is at or after t
proc ::measure::index_at {times t} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Linear interpolation of values at time t, which must lie on the waveform
proc ::measure::value_at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "measure: time $t lies outside the waveform"
    }
    set index [index_at $times $t]
    if {[lindex $times $index] == $t || $index == 0} {
        return [lindex $values $index]
    }
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    set v0 [lindex $values [expr {$index - 1}]]
    set v1 [lindex $values $index]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# ---------------------------------------------------------------------------
# Load steps
# ---------------------------------------------------------------------------

# One dict per edge, over the window from its start to the next edge's start
# (the last ends at stop). A rising load gives undershoot, a falling load
# gives the release peak, and both give settling, timed like the loadstep
# bench to the last sample outside the band around the window's final value.
proc ::measure::steps {times vout edges stop} {
    variable band
    set last [lindex $times end]
    if {$stop > $last + 1e-12} {
        error "measure: the waveform ends at $last s, before the last window ends at $stop s"
    }
    set stop [expr {min($stop, $last)}]
    set first [value_at $times $vout [lindex $edges 0 0]]
    if {$first < 1.0 || $first > 1.4} {
        error "measure: VOUT of $first V before the first edge is not regulated"
    }

    set results {}
    set count [llength $edges]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $edges $k] start from to
        set end [expr {$k + 1 < $count ? [lindex $edges [expr {$k + 1}] 0] : $stop}]
        if {$end <= $start} {
            error "measure: edge $k at $start s has no window"
        }
        set before [value_at $times $vout $start]
        set final  [value_at $times $vout $end]
        set low    [expr {min($before, $final)}]
        set high   [expr {max($before, $final)}]
        set late   $start
        set begin  [index_at $times $start]
        set finish [index_at $times $end]
        for {set index $begin} {$index < $finish} {incr index} {
            set v [lindex $vout $index]
            if {$v < $low} {
                set low $v
            }
            if {$v > $high} {
                set high $v
            }
            if {abs($v - $final) > $band} {
                set late [lindex $times $index]
            }
        }
        set step [dict create index $k start $start from $from to $to \
                settling [expr {$late - $start}]]
        if {$to > $from} {
            dict set step undershoot [expr {$before - $low}]
        } else {
            dict set step peak $high
        }
        lappend results $step
    }
    return $results
}

# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

# Nearest-rank percentile of an unsorted list
proc ::measure::percentile {values percent} {
    set count [llength $values]
    if {!$count} {
        error "measure: no values for a percentile"
    }
    if {$percent <= 0 || $percent > 100} {
        error "measure: percentile $percent is out of range"
    }
    set sorted [lsort -real $values]
    set rank [expr {int(ceil($percent / 100.0 * $count))}]
    return [lindex $sorted [expr {max($rank, 1) - 1}]]
}

proc ::measure::median {values} {
    set count [llength $values]
    if {!$count} {
        error "measure: no values for a median"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# min, median, p99, max, the count above limit and the index of the worst
proc ::measure::summary {values limit} {
    if {![llength $values]} {
        error "measure: no values to summarise"
    }
    set worst 0
    set over 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $worst]} {
            set worst $index
        }
        if {$value > $limit} {
            incr over
        }
        incr index
    }
    set sorted [lsort -real $values]
    return [dict create count [llength $values] min [lindex $sorted 0] \
            median [median $values] p99 [percentile $values 99] \
            max [lindex $sorted end] over $over worst $worst]
}

# Summaries of the three step figures, keyed by figure
proc ::measure::step_summary {steps} {
    variable undershoot_max
    variable peak_max
    variable settling_max
    set result {}
    foreach {key limit} [list undershoot $undershoot_max peak $peak_max settling $settling_max] {
        set values {}
        set indices {}
        foreach step $steps {
            if {[dict exists $step $key]} {
                lappend values [dict get $step $key]
                lappend indices [dict get $step index]
            }
        }
        set summary [summary $values $limit]
        dict set summary worst [lindex $indices [dict get $summary worst]]
        dict set result $key $summary
    }
    return $result
}

# ---------------------------------------------------------------------------
# Ripple
# ---------------------------------------------------------------------------

# Amplitude of the fundamental at frequency over the last cycles whole
# periods of the waveform. v cos and v sin are integrated exactly over each
# linear segment, so the DC level leaves no residue on an uneven time grid.
proc ::measure::fundamental {times values frequency cycles} {
    if {!($frequency > 0) || $cycles < 1} {
        error "measure: frequency $frequency and $cycles cycles cannot be measured"
    }
    set stop  [lindex $times end]
    set start [expr {$stop - $cycles / double($frequency)}]
    if {$start < [lindex $times 0]} {
        error "measure: the waveform is shorter than $cycles cycles at $frequency Hz"
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    set begin [index_at $times $start]
    set points [list [list $start [value_at $times $values $start]]]
    for {set index $begin} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] > $start} {
            lappend points [list [lindex $times $index] [lindex $values $index]]
        }
    }
    if {[llength $points] < 8 * $cycles} {
        error "measure: [llength $points] samples are too few for $cycles cycles"
    }

    set cosine 0.0
    set sine 0.0
    lassign [lindex $points 0] t0 v0
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set c0 [expr {cos($omega * $t0)}]
        set c1 [expr {cos($omega * $t1)}]
        set s0 [expr {sin($omega * $t0)}]
        set s1 [expr {sin($omega * $t1)}]
        set cosine [expr {$cosine + ($v1 * $s1 - $v0 * $s0) / $omega + $slope * ($c1 - $c0) / ($omega * $omega)}]
        set sine   [expr {$sine - ($v1 * $c1 - $v0 * $c0) / $omega + $slope * ($s1 - $s0) / ($omega * $omega)}]
        set t0 $t1
        set v0 $v1
    }
    return [expr {2.0 / ($stop - $start) * hypot($cosine, $sine)}]
}

# Ripple out over ripple in, in dB (negative when the output is quieter)
proc ::measure::ripple_gain_db {times vin vout frequency cycles} {
    set input  [fundamental $times $vin $frequency $cycles]
    set output [fundamental $times $vout $frequency $cycles]
    if {!($input > 1e-6) || !($output > 0)} {
        error "measure: no ripple at $frequency Hz (in $input V, out $output V)"
    }
    return [expr {20 * log10($output / $input)}]
}

# Peak-to-peak of values from time start to the end
proc ::measure::peak_to_peak {times values start} {
    set begin [index_at $times $start]
    if {$begin >= [llength $times] - 1} {
        error "measure: the waveform ends before $start s"
    }
    set window [lsort -real [lrange $values $begin end]]
    return [expr {[lindex $window end] - [lindex $window 0]}]
}
