# ---------------------------------------------------------------------------
# modeltime.tcl  specified load step, model against transistors
# ---------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here common.tcl]
source [file join $here loadpwl.tcl]

namespace eval ::modeltime {
    variable corner  tt
    variable cload   200p
    variable repeats 3
    variable span    60e-6
    variable figures {undershoot_mv vout_release_peak_v settle_rise_us settle_fall_us settling_us}
}

# The loadstep bench's run folder at the corner and 200 pF, made first when
# it is missing
proc ::modeltime::transistor_folder {} {
    variable corner
    variable cload
    set bench [file join $longrun::root build signoff cahoot_rail.sim.loadstep]
    set folder [file join $bench spec loadstep ${corner}_cload_$cload]
    if {![file exists [file join $folder run.sp]]} {
        puts "modeltime: no loadstep run at $corner and $cload, running it"
        flush stdout
        longrun::signoff_sim loadstep --corner $corner --at cload=$cload --samples 0
    }
    foreach path [list [file join $folder run.sp] [file join $folder cells.spice] [file join $bench spice .spiceinit]] {
        if {![file exists $path]} {
            error "modeltime: $path is missing after the loadstep run"
        }
    }
    return [list $folder [file join $bench spice .spiceinit]]
}

proc ::modeltime::median {values} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

# Runs a deck repeats times and returns the median wall time and the
# figures of the last run, which must agree with the first
proc ::modeltime::timed {deck closing} {
    variable repeats
    variable figures
    set times {}
    set first {}
    for {set run 0} {$run < $repeats} {incr run} {
        lassign [longrun::simulate $deck $closing] text seconds
        lappend times $seconds
        set values [modelbench::readings $text $figures]
        if {$first eq ""} {
            set first $values
        } elseif {$values ne $first} {
            error "modeltime: [file tail $deck] gave other figures on a second run"
        }
    }
    return [list [median $times] $first $times]
}

proc ::modeltime::run {} {
    variable corner
    variable cload
    variable span
    variable figures
    set folder [file join $longrun::root build longruns modeltime]
    file delete -force $folder

    # transistors, the loadstep bench's own deck and start-up file
    lassign [transistor_folder] source init
    set copy [file join $folder transistors]
    file mkdir $copy
    file copy [file join $source run.sp] [file join $source cells.spice] $copy
    file copy $init [file join $copy .spiceinit]
    lassign [timed [file join $copy run.sp] ""] transistor_time transistor transistor_times

    # model, the same step and sources
    set model_run [longrun::model_run $corner]
    set card [file join $folder model model_card.sp]
    longrun::write $card [longrun::model_card [dict get $model_run parameters]]
    set deck [file join $folder model loadstep_model.sp]
    longrun::write $deck [longrun::deck longruns/loadstep_model.sp [dict create \
            temp [dict get $model_run temp] vdd [dict get $model_run vdd] card $card \
            osdi [longrun::osdi] cload $cload]]
    lassign [timed $deck "loadstep_model done"] model_time model model_times

    set report "modeltime at $corner, $cload, 0.1 to 10 mA and back, 1 us edges, [format %.0f [expr {$span * 1e6}]] us of transient\n"
    append report "transistors from $source\n\n"
    append report [format "%-22s %12s %12s %12s\n" figure transistors model difference]
    foreach name $figures {
        set a [dict get $transistor $name]
        set b [dict get $model $name]
        append report [format "%-22s %12.4f %12.4f %12.4f\n" $name $a $b [expr {$b - $a}]]
    }
    set ratio [expr {$transistor_time / $model_time}]
    set long [loadpwl::stop [loadpwl::edges [loadpwl::levels $loadpwl::seed $loadpwl::count \
            $loadpwl::low $loadpwl::high] $loadpwl::lead $loadpwl::edge $loadpwl::dwell] \
            $loadpwl::edge $loadpwl::dwell]
    append report "\nwall time, median of [llength $transistor_times] runs on one thread:\
transistors [format %.2f $transistor_time] s, model [format %.3f $model_time] s, ratio [format %.0f $ratio]\n"
    append report "each run (s): transistors $transistor_times, model $model_times\n"
    append report "transistors for the [format %.2f [expr {$long * 1e3}]] ms of make longstep, scaled by\
simulated time: [format %.1f [expr {$transistor_time * $long / $span / 3600}]] h a capacitance\n"
    longrun::write [file join $folder summary.txt] $report
    puts -nonewline $report
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {modeltime::run} message]} {
        puts stderr $message
        exit 1
    }
}
