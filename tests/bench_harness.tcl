# ---------------------------------------------------------------------------
# bench_harness.tcl  bench decks on stand-in regulators
# ---------------------------------------------------------------------------

namespace eval benchrun {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable include {.include $ROOT/cells/cahoot_rail.spice}

    # typical corner, as signoff sets it
    variable conditions {vdd 1.80 vlogic 1.20 temp 27}

    # output of the last run, for messages the bench echoes
    variable log ""
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

proc benchrun::text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc benchrun::standin {name} {
    variable root
    text [file join $root tests cases $name]
}

# Every {name} of the stand-in is replaced by its value. The bench itself is
# left as it is, since its own {vdd} and {cload} are ngspice parameters.
proc benchrun::deck {bench circuit values conditions} {
    variable root
    variable include

    foreach {name value} $values {
        set circuit [string map [list "{$name}" $value] $circuit]
    }

    set text [text [file join $root benches $bench.sp]]
    set lines [split $text \n]
    set found [lsearch -all -exact $lines $include]
    if {[llength $found] != 1} {
        error "$bench.sp holds [llength $found] lines \"$include\", not one"
    }
    set lines [lreplace $lines $found $found $circuit]
    set body [join $lines \n]
    if {[string first {$ROOT} $body] >= 0} {
        error "$bench.sp names \$ROOT outside the top-cell include"
    }

    # Other conditions override the bench's own parameters. They go last,
    # before .end, as signoff places a row's conditions.
    set extra {}
    dict for {name value} $conditions {
        if {$name ni {vdd vlogic temp}} {
            lappend extra ".param $name=$value"
        }
    }
    if {[llength $extra]} {
        set end [string last "\n.end" $body]
        if {$end < 0} {
            error "$bench.sp has no .end line"
        }
        set body "[string range $body 0 $end][join $extra \n][string range $body $end end]"
    }

    dict with conditions {}
    return [join [list "* $bench on a stand-in regulator" \
            ".param vdd=$vdd vlogic=$vlogic" ".temp $temp" $body] \n]
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

# Writes a deck under build/tests/NAME and returns ngspice's output
proc benchrun::execute {name text} {
    variable root
    variable log

    set folder [file join $root build tests $name]
    file mkdir $folder
    set deck [file join $folder deck.sp]
    set file [open $deck w]
    puts $file $text
    close $file

    set log ""
    if {[catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} output]} {
        set log $output
        error "ngspice failed on $name: [string range $output end-300 end]"
    }
    set log $output
    return $output
}

proc benchrun::run {bench circuit values {conditions {}}} {
    set conditions [dict merge $benchrun::conditions $conditions]
    parse [execute bench_$bench [deck $bench $circuit $values $conditions]]
}

# A bench that instantiates its block itself takes the stand-in ahead of its
# text rather than in place of the top-cell include
proc benchrun::ahead {bench base overrides {circuit {}} {conditions {}}} {
    variable root
    if {$circuit eq ""} {
        set circuit [standin standin_$bench.sp]
    }
    foreach {name value} [dict merge $base $overrides] {
        set circuit [string map [list "{$name}" $value] $circuit]
    }
    set body [text [file join $root benches $bench.sp]]
    set conditions [dict merge $benchrun::conditions $conditions]
    dict with conditions {}
    set deck [join [list "* $bench on a stand-in" \
        ".param vdd=$vdd vlogic=$vlogic" ".temp $temp" $circuit $body] \n]
    parse [execute bench_$bench $deck]
}

# One case of a bench: the base values with overrides, on the bench's own
# stand-in (tests/cases/standin_BENCH.sp) unless a circuit is given
proc benchrun::case {bench base overrides {conditions {}} {circuit {}}} {
    if {$circuit eq ""} {
        set circuit [standin standin_$bench.sp]
    }
    run $bench $circuit [dict merge $base $overrides] $conditions
}

# Returns the first number after "name =" on each line as a dict, so a meas
# line with its "at=" is read as well. signoff voids a run on any ngspice
# error, and so does this harness. A figure printed twice with two values is
# refused, since signoff would judge only one of them.
proc benchrun::parse {output} {
    if {[regexp -nocase -line {^\s*error.*$} $output line]} {
        error "ngspice error: $line"
    }

    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {[dict exists $figures $name] && [dict get $figures $name] ne $value} {
            error "$name printed as [dict get $figures $name] and as $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

proc benchrun::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no $name in the ngspice output"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$name is \"$value\", not a number"
    }
    return $value
}

# Instance line of a deck or schematic as "model w l ng"
proc benchrun::instance {path name} {
    foreach line [split [text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $name} {
            return [lrange $words 5 end]
        }
    }
    error "$path holds no $name"
}

proc benchrun::absent {figures args} {
    foreach name $args {
        if {[dict exists $figures $name]} {
            error "$name = [dict get $figures $name] printed, where none was due"
        }
    }
}

