# ---------------------------------------------------------------------------
# trim.tcl  trim search and temperature sweep on one sample
# ---------------------------------------------------------------------------

namespace eval ::trimbench {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Conditions of the trim procedure and of the accuracy row
    variable supply     1.80
    variable load       1m
    variable trim_temp  27
    variable cold       -40
    variable hot        125
    variable temp_step  1

    variable marker     @@trimbench
}

source [file join $::trimbench::root scripts trim.tcl]
source [file join $::trimbench::root scripts ngspice_log.tcl]

# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------

proc ::trimbench::number {word} {
    if {![string is double -strict $word] || $word != $word || abs($word) == Inf} {
        error "trimbench: \"$word\" is not a number"
    }
    return [expr {double($word)}]
}

# The value of a scalar print, such as "v(vout) = 1.19931e+00"
proc ::trimbench::scalar {text name} {
    set values {}
    foreach line [split $text \n] {
        set words [split [string trim $line] =]
        if {[llength $words] == 2 && [string trim [lindex $words 0]] eq $name} {
            lappend values [string trim [lindex $words 1]]
        }
    }
    if {[llength $values] != 1} {
        error "trimbench: $name is printed [llength $values] times, not once"
    }
    return [number [lindex $values 0]]
}

# Every "Doing analysis at TEMP = ..." of the text
proc ::trimbench::temperatures {text} {
    set found {}
    foreach {- temp} [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text] {
        lappend found [number $temp]
    }
    return $found
}

# {temp vout} pairs of the printed table of one temperature sweep. The table
# must run exactly from one end to the other, so that a sweep that stopped
# early or skipped a row can't pass.
proc ::trimbench::sweep {text from to} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^Index\s}]
    if {$start < 0} {
        error "trimbench: no sweep table"
    }
    if {![regexp {^Index\s+temp-sweep\s+v\(vout\)\s*$} [lindex $lines $start]]} {
        error "trimbench: table holds other columns: [lindex $lines $start]"
    }

    set points {}
    foreach line [lrange $lines $start end] {
        if {[string trim $line] eq "" || [regexp {^-+\s*$} $line] || [regexp {^Index\s} $line]} {
            continue
        }
        if {[regexp {^ngspice \d+ ->} $line]} {
            break
        }
        if {![regexp {^(\d+)\s+(\S+)\s+(\S+)\s*$} $line - index temp vout]} {
            error "trimbench: unreadable sweep row \"$line\""
        }
        if {$index != [llength $points]} {
            error "trimbench: sweep row $index follows row [expr {[llength $points] - 1}]"
        }
        lappend points [list [number $temp] [number $vout]]
    }

    if {![regexp {No\. of Data Rows : (\d+)} $text - rows] || $rows != [llength $points]} {
        error "trimbench: sweep printed [llength $points] rows of [expr {[info exists rows] ? $rows : {an unknown number of}}]"
    }
    if {![llength $points]} {
        error "trimbench: empty sweep table"
    }
    set first [lindex $points 0 0]
    set last  [lindex $points end 0]
    if {abs($first - $from) > 1e-6 || abs($last - $to) > 1e-6} {
        error "trimbench: sweep runs from $first to $last C, not from $from to $to C"
    }
    return $points
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# A point outside the window means the regulator did not start, as after a
# transient operating point that kept the hold asserted.
proc ::trimbench::regulates {vout} {
    set vout [number $vout]
    if {$vout < 1.0 || $vout > 1.4} {
        error "trimbench: VOUT of $vout V is not regulated"
    }
    return $vout
}

# Largest |VOUT - target| in mV, and the temperature where it occurs
proc ::trimbench::worst {points target} {
    if {![llength $points]} {
        error "trimbench: no points to judge"
    }
    set error_mv -1
    foreach point $points {
        lassign $point temp vout
        set here [expr {abs([number $vout] - $target) * 1000.0}]
        if {$here > $error_mv} {
            set error_mv $here
            set at [number $temp]
        }
    }
    return [list $error_mv $at]
}

# The correction that VOUT0 needs is c = 1.200^2 / VOUT0 - 1.200, the tap
# shift that trim::code divides by the 8 mV step. The margin is the distance
# in mV from c to the nearer end of the range, -64 mV (code -8) and +56 mV
# (code +7), positive inside and negative outside. It is taken to the end
# codes and not to the rounding edges half a step beyond them, so a part that
# leans on the last half step already shows a negative margin.
proc ::trimbench::cover_margin {vout0} {
    set vout0 [number $vout0]
    if {!($vout0 > 0)} {
        error "trimbench: VOUT0 must be positive, not $vout0"
    }
    set target $::trim::target
    set low    [expr {$::trim::lowest * $::trim::step}]
    set high   [expr {$::trim::highest * $::trim::step}]
    set needed [expr {$target * $target / $vout0 - $target}]
    return [expr {min($needed - $low, $high - $needed) * 1000.0}]
}

# The code and whether the part is rejected. A rejected part is swept at
# code 0000, which its pins give by default, so that its error is still
# printed and the rows fail on a number.
proc ::trimbench::choose {vout0} {
    if {[catch {trim::code $vout0} code]} {
        if {![string match *reject* $code]} {
            error $code
        }
        return {0 1}
    }
    return [list $code 0]
}

# ---------------------------------------------------------------------------
# Deck and ngspice session
# ---------------------------------------------------------------------------

proc ::trimbench::deck {header netlist} {
    variable root
    variable supply
    variable load

    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
            @SUPPLY@ $supply @LOAD@ $load] {trim bench at @SUPPLY@ V and @LOAD@A
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/cahoot_rail.spice"

* sources
VIN    VIN    0      @SUPPLY@
VREF0  VREF0  0      0.4
RREF   VREF0  VREF   20k
IBIAS  VIN    IBIAS  2u
RBIAS  VIN    IBIAS  10Meg
.param trim3=0 trim2=0 trim1=0 trim0=0
VTRIM3 DRIVE3 0      {trim3}
VTRIM2 DRIVE2 0      {trim2}
VTRIM1 DRIVE1 0      {trim1}
VTRIM0 DRIVE0 0      {trim0}
RT3    DRIVE3 TRIM3  1k
RT2    DRIVE2 TRIM2  1k
RT1    DRIVE1 TRIM1  1k
RT0    DRIVE0 TRIM0  1k

* regulator and load
XDUT VIN 0 VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0 cahoot_rail
* The sink lets go below about 0.2 V, so an operating point search that starts with
* the regulator off can't drag VOUT to -21 V, where it then fails.
BLOAD VOUT 0 I=@LOAD@*tanh(max(v(VOUT), 0)/0.1)
.end
}]
}

# ngspice runs in pipe mode, so that the code is chosen between the analyses
# of one run and the sample keeps its mismatch. Its stderr goes to a file of
# its own, because stderr text can land inside a stdout line.
proc ::trimbench::open_session {deck log errors} {
    set channel [open [list |stdbuf -oL ngspice -p $deck 2> $errors] r+]
    fconfigure $channel -buffering line
    return [dict create channel $channel log [open $log w] errors $errors]
}

proc ::trimbench::ask {session commands} {
    variable marker
    set channel [dict get $session channel]
    set log     [dict get $session log]

    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $marker"

    set lines {}
    while {[gets $channel line] >= 0} {
        puts $log $line
        if {$line eq $marker} {
            flush $log
            return [join $lines \n]
        }
        lappend lines $line
    }
    flush $log
    error "trimbench: ngspice ended during \"[join $commands {; }]\""
}

# As ask, and any fault that ngspice reported so far ends the run
proc ::trimbench::step {session commands} {
    set text [ask $session $commands]
    set errors [open [dict get $session errors]]
    # VOUT of a transient operating point is held by trimbench::regulates
    set found [ngspicelog::faults "$text\n[read $errors]"]
    close $errors
    if {[llength $found]} {
        error "trimbench: ngspice reported \"[lindex $found 0]\" during \"[join $commands {; }]\""
    }
    return $text
}

proc ::trimbench::close_session {session} {
    set channel [dict get $session channel]
    puts $channel quit
    chan close $channel write
    puts -nonewline [dict get $session log] [read $channel]
    close [dict get $session log]
    if {[catch {close $channel} message]} {
        error "trimbench: ngspice failed: $message"
    }
}

# ---------------------------------------------------------------------------
# One sample
# ---------------------------------------------------------------------------

proc ::trimbench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "trimbench: $name is not set"
    }
    return $::env($name)
}

proc ::trimbench::run {} {
    variable trim_temp
    variable cold
    variable hot
    variable temp_step

    set folder  [setting SIGNOFF_DIR]
    set vlogic  [number [setting SIGNOFF_VLOGIC]]
    set deck    [file join $folder trim.sp]
    set errors  [file join $folder trim.err]
    set file [open $deck w]
    puts -nonewline $file [deck [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST]]
    close $file

    set session [open_session $deck [file join $folder trim.log] $errors]

    # untrimmed output at code 0000
    set text [step $session [list "save v(vout)" "option temp=$trim_temp" op "print v(vout)"]]
    if {[temperatures $text] ne [list [number $trim_temp]]} {
        error "trimbench: VOUT0 was taken at [temperatures $text] C, not $trim_temp C"
    }
    set vout0 [regulates [scalar $text v(vout)]]

    lassign [choose $vout0] code reject

    # trimmed output from 27 C to each end
    # The pins are set by alterparam and reset, so that the sweep starts from a
    # fresh operating point. After a plain alter of the pin sources, Newton from
    # the code 0000 solution failed for some samples. Reset keeps the sample.
    set alters {}
    foreach bit [trim::bits $code] pin {3 2 1 0} {
        lappend alters "alterparam trim$pin=[expr {$bit * $vlogic}]"
    }
    lappend alters reset
    set down [step $session [concat $alters [list "dc temp $trim_temp $cold -$temp_step" "print v(vout)"]]]
    set up   [step $session [list "dc temp $trim_temp $hot $temp_step" "print v(vout)"]]
    close_session $session
    set points [concat [sweep $down $trim_temp $cold] [sweep $up $trim_temp $hot]]
    foreach point $points {
        regulates [lindex $point 1]
    }

    lassign [worst $points $::trim::target] error_mv worst_temp
    puts [format "vout0_v            = %.6f" $vout0]
    puts [format "trim_code          = %d"   $code]
    puts [format "trim_reject        = %d"   $reject]
    puts [format "untrimmed_error_mv = %.4f" [expr {abs($vout0 - $::trim::target) * 1000.0}]]
    puts [format "cover_margin_mv    = %.4f" [cover_margin $vout0]]
    puts [format "vout_error_mv      = %.4f" $error_mv]
    puts [format "worst_temp_c       = %g"   $worst_temp]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {trimbench::run} message]} {
        puts stderr $message
        exit 1
    }
}
