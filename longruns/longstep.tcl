# ---------------------------------------------------------------------------
# longstep.tcl  long load-step sequence on the model, statistics
# ---------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here common.tcl]
source [file join $here measure.tcl]
source [file join $here loadpwl.tcl]

namespace eval ::longstep {
    variable corner tt
    variable loads  {200p 50p}
}

proc ::longstep::table {summary} {
    set lines [list [format "%-16s %6s %10s %10s %10s %10s %6s %6s" \
            figure steps min median p99 max over worst]]
    foreach {key name scale digits} {undershoot undershoot_mv 1e3 1 peak release_peak_v 1 4 settling settling_us 1e6 3} {
        set row [dict get $summary $key]
        set values {}
        foreach field {min median p99 max} {
            lappend values [format %.${digits}f [expr {[dict get $row $field] * $scale}]]
        }
        lappend lines [format "%-16s %6d %10s %10s %10s %10s %6d %6d" $name \
                [dict get $row count] {*}$values [dict get $row over] [dict get $row worst]]
    }
    return "[join $lines \n]\n"
}

proc ::longstep::step_lines {steps} {
    set lines [list "# step start_s from_a to_a undershoot_v peak_v settling_s"]
    foreach step $steps {
        set undershoot [expr {[dict exists $step undershoot] ? [format %.6f [dict get $step undershoot]] : "-"}]
        set peak [expr {[dict exists $step peak] ? [format %.6f [dict get $step peak]] : "-"}]
        lappend lines [format "%d %.9e %.6e %.6e %s %s %.4e" [dict get $step index] \
                [dict get $step start] [dict get $step from] [dict get $step to] \
                $undershoot $peak [dict get $step settling]]
    }
    return "[join $lines \n]\n"
}

proc ::longstep::run {{count ""}} {
    variable corner
    variable loads
    set run    [longrun::model_run $corner]
    set folder [file join $longrun::root build longruns longstep]
    file delete -force $folder
    set stop   [loadpwl::write $folder "" $count]
    set edges  [measure::read_edges [file join $folder edges.txt]]
    set card   [file join $folder model_card.sp]
    longrun::write $card [longrun::model_card [dict get $run parameters]]

    set report "longstep at $corner, [llength $edges] steps, seed $loadpwl::seed,\
levels log-uniform from 0.1 mA to 10 mA, 1 us edges, 10 us dwell\n"
    append report "model parameters from [dict get $run folder]\n"
    foreach cload $loads {
        set deck [file join $folder cload_$cload longstep.sp]
        longrun::write $deck [longrun::deck longruns/longstep.sp [dict create \
                temp [dict get $run temp] vdd [dict get $run vdd] card $card \
                load [file join $folder load.sp] osdi [longrun::osdi] \
                cload $cload stop [format %.9e $stop]]]
        lassign [longrun::simulate $deck "longstep done"] text seconds
        lassign [measure::read_waveform [file join [file dirname $deck] vout.txt] 2] times vout
        set steps [measure::steps $times $vout $edges $stop]
        longrun::write [file join [file dirname $deck] steps.txt] [step_lines $steps]

        append report "\n$cload, [format %.1f $seconds] s of ngspice, [llength $times] time points\n"
        append report [table [measure::step_summary $steps]]
    }
    longrun::write [file join $folder summary.txt] $report
    puts -nonewline $report
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {longstep::run {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
