# ---------------------------------------------------------------------------
# ripple.tcl  supply ripple on the model, AC and transient
# ---------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here common.tcl]
source [file join $here measure.tcl]

namespace eval ::ripple {
    variable corner      tt
    variable cload       200p
    variable loads       {0ma 1ma 10ma}
    variable points      {1e3 1e4 1e5 1e6 1e7}
    variable sines       {1e4 1e5 1e6}
    variable cycles      4
    variable settle      20e-6
    variable square_from 20e-6
}

proc ::ripple::label {frequency} {
    foreach {scale unit} {1e6 MHz 1e3 kHz} {
        if {$frequency >= $scale} {
            return "[format %g [expr {$frequency / $scale}]] $unit"
        }
    }
    return "[format %g $frequency] Hz"
}

# PSRR in dB at frequency, interpolated in log frequency between AC points
proc ::ripple::psrr_at {frequencies values frequency} {
    set logs [lmap f $frequencies {expr {log10($f)}}]
    set point [expr {log10($frequency)}]

    # the sweep's end points are printed to 15 digits, not exactly
    foreach end [list [lindex $logs 0] [lindex $logs end]] {
        if {abs($point - $end) < 1e-9} {
            set point $end
        }
    }
    return [measure::value_at $logs $values $point]
}

proc ::ripple::run {} {
    variable corner
    variable cload
    variable loads
    variable points
    variable sines
    variable cycles
    variable settle
    variable square_from
    set run    [longrun::model_run $corner]
    set vdd    [dict get $run vdd]
    set folder [file join $longrun::root build longruns ripple]
    file delete -force $folder
    set card [file join $folder model_card.sp]
    longrun::write $card [longrun::model_card [dict get $run parameters]]
    set common [dict create temp [dict get $run temp] vdd $vdd card $card osdi [longrun::osdi] cload $cload]

    # small signal
    set deck [file join $folder ac ripple_ac.sp]
    longrun::write $deck [longrun::deck longruns/ripple_ac.sp $common]
    lassign [longrun::simulate $deck "ripple_ac done"] text
    set levels [modelbench::readings $text {vout_0ma_v vout_1ma_v vout_10ma_v}]
    dict for {name value} $levels {
        modelbench::regulates $value
    }
    set curves [measure::read_waveform [file join [file dirname $deck] psrr.txt] 4]
    set frequencies [lindex $curves 0]

    # sine ripple, one deck a frequency
    set gains {}
    foreach frequency $sines {
        set period [expr {1.0 / $frequency}]
        set stop [expr {max(2 * $period, $settle) + $cycles * $period}]
        set deck [file join $folder sine_[format %g $frequency] ripple_sine.sp]
        longrun::write $deck [longrun::deck longruns/ripple_sine.sp [dict merge $common [dict create \
                frequency $frequency stop [format %.6e $stop] step [format %.6e [expr {$period / 200}]]]]]
        longrun::simulate $deck "ripple_sine done"
        set wave [measure::read_waveform [file join [file dirname $deck] wave.txt] 5]
        set times [lindex $wave 0]
        foreach load $loads column {2 3 4} {
            dict set gains $load $frequency [measure::ripple_gain_db $times [lindex $wave 1] \
                    [lindex $wave $column] $frequency $cycles]
        }
    }

    # square ripple at 10 mA
    set deck [file join $folder square ripple_square.sp]
    longrun::write $deck [longrun::deck longruns/ripple_square.sp [dict merge $common [dict create \
            low [format %.4f [expr {$vdd - 0.025}]] high [format %.4f [expr {$vdd + 0.025}]]]]]
    longrun::simulate $deck "ripple_square done"
    set wave [measure::read_waveform [file join [file dirname $deck] wave.txt] 4]
    set times [lindex $wave 0]
    set square_in [measure::peak_to_peak $times [lindex $wave 1] $square_from]
    set square_small [measure::peak_to_peak $times [lindex $wave 2] $square_from]
    set square_large [measure::peak_to_peak $times [lindex $wave 3] $square_from]

    # settled output just before the falling and the rising edge at the end
    set steps {}
    foreach column {2 3} {
        set high [measure::value_at $times [lindex $wave $column] 44.99e-6]
        set low  [measure::value_at $times [lindex $wave $column] 49.99e-6]
        lappend steps [expr {$high - $low}]
    }

    # report
    set report "ripple at $corner on the model, VIN [format %.2f $vdd] V, $cload\n"
    append report "model parameters from [dict get $run folder]\n\n"
    append report "PSRR from AC (dB)\n[format %-8s load]"
    foreach frequency $points {
        append report [format %10s [label $frequency]]
    }
    append report "\n"
    foreach load $loads column {1 2 3} {
        append report [format %-8s $load]
        foreach frequency $points {
            append report [format %10.2f [psrr_at $frequencies [lindex $curves $column] $frequency]]
        }
        append report "\n"
    }
    append report "\nPSRR from a 10 mV sine, $cycles cycles (dB), and the AC value at the same frequency\n[format %-8s load]"
    foreach frequency $sines {
        append report [format %20s [label $frequency]]
    }
    append report "\n"
    set table [list [list load frequency_hz transient_db ac_db]]
    foreach load $loads column {1 2 3} {
        append report [format %-8s $load]
        foreach frequency $sines {
            set transient [expr {-[dict get $gains $load $frequency]}]
            set small [psrr_at $frequencies [lindex $curves $column] $frequency]
            append report [format "%10.2f%10.2f" $transient $small]
            lappend table [list $load $frequency [format %.4f $transient] [format %.4f $small]]
        }
        append report "\n"
    }
    append report "\nsquare ripple, [format %.1f [expr {$square_in * 1e3}]] mV peak-to-peak on VIN,\
100 kHz, 10 ns edges, 10 mA: VOUT [format %.3f [expr {$square_small * 1e3}]] mV peak-to-peak\
at 50 pF, [format %.3f [expr {$square_large * 1e3}]] mV at 200 pF\n"
    append report "settled VOUT change between the two VIN levels: [format %.3f [expr {[lindex $steps 0] * 1e3}]] mV\
at 50 pF, [format %.3f [expr {[lindex $steps 1] * 1e3}]] mV at 200 pF\n"
    longrun::write [file join $folder sine.txt] "[join [lmap row $table {join $row " "}] \n]\n"
    longrun::write [file join $folder summary.txt] $report
    puts -nonewline $report
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ripple::run} message]} {
        puts stderr $message
        exit 1
    }
}
