# ---------------------------------------------------------------------------
# common.tcl  model parameters, decks and timed ngspice runs
# ---------------------------------------------------------------------------

namespace eval ::longrun {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable config signoff/cahoot_rail.toml
}

source [file join $::longrun::root benches model.tcl]

proc ::longrun::osdi {} {
    variable root
    set path [file join $root build model cahoot_rail.osdi]
    if {![file exists $path]} {
        error "longrun: $path is not built, run make build"
    }
    return $path
}

# ---------------------------------------------------------------------------
# Model parameters
# ---------------------------------------------------------------------------

# signoff sim of one bench from the project's root, one job at a time. A
# row that misses still leaves its run folder, so only the folder is judged.
proc ::longrun::signoff_sim {bench args} {
    variable root
    variable config
    set here [pwd]
    cd $root
    set status [catch {exec -ignorestderr signoff sim $config $bench {*}$args -j 1 >@ stdout 2>@ stderr} message]
    cd $here
    return [expr {$status ? $message : "exit 0"}]
}

proc ::longrun::model_folders {corner} {
    variable root
    set spec [file join $root build signoff cahoot_rail.sim.model spec model]
    set found {}
    foreach folder [glob -nocomplain -types d -directory $spec ${corner}_*] {
        if {![string match *_sample_* [file tail $folder]]} {
            lappend found $folder
        }
    }
    return $found
}

# Temperature and supply of a run, from the header that signoff wrote
proc ::longrun::conditions {header} {
    set text [modelbench::read_text $header]
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $text - temp]} {
        error "longrun: $header sets no .temp"
    }
    if {![regexp -line {^\.param\s+vdd=(\S+)\s*$} $text - vdd]} {
        error "longrun: $header sets no vdd"
    }
    return [dict create temp [modelbench::number $temp] vdd [modelbench::number $vdd]]
}

# Parameters of the model bench's run at a corner, with its temperature,
# supply and folder. The bench is run first when no such run is there.
proc ::longrun::model_run {corner} {
    set folders [model_folders $corner]
    if {![llength $folders]} {
        puts "longrun: no model bench run at $corner, running it"
        flush stdout
        set message [signoff_sim model --corner $corner]
        set folders [model_folders $corner]
        if {![llength $folders]} {
            error "longrun: the model bench at $corner left no run folder ($message)"
        }
    }
    if {[llength $folders] != 1} {
        error "longrun: [llength $folders] model bench runs at $corner, not one"
    }
    set folder [lindex $folders 0]
    set path [file join $folder parameters.txt]
    set title [lindex [split [modelbench::read_text $path] \n] 0]
    if {![string match "# Model parameters at $corner,*" $title]} {
        error "longrun: $path is headed \"$title\", not a run at $corner"
    }
    set run [conditions [file join $folder header.spice]]
    dict set run parameters [modelbench::read_parameters $path]
    dict set run folder $folder
    return $run
}

proc ::longrun::model_card {parameters} {
    set card ".model rail cahoot_rail"
    foreach name [lsort [dict keys $parameters]] {
        append card "\n+ $name=[format %.10g [dict get $parameters $name]]"
    }
    return "$card\n"
}

# A committed deck with its @NAME@ fields filled in
proc ::longrun::deck {template fields} {
    variable root
    set text [modelbench::read_text [file join $root $template]]
    set map {}
    dict for {name value} $fields {
        lappend map @[string toupper $name]@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_]+@} $text field]} {
        error "longrun: $template leaves $field unfilled"
    }
    return $text
}

# ---------------------------------------------------------------------------
# Running ngspice
# ---------------------------------------------------------------------------

# Runs a deck in its own folder through the model bench's runner, which
# checks its log, and returns the log text and the wall time in seconds. A
# log without the deck's closing line, where one is given, marks an
# unfinished run.
proc ::longrun::simulate {deck closing} {
    set here [pwd]
    cd [file dirname [file normalize $deck]]
    set begin [clock milliseconds]
    set status [catch {modelbench::simulate [file tail $deck]} text]
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    cd $here
    if {$status} {
        error $text
    }

    if {$closing ne "" && [lsearch -exact [lmap line [split $text \n] {string trim $line}] $closing] < 0} {
        error "longrun: $deck stopped before \"$closing\""
    }
    return [list $text $seconds]
}

proc ::longrun::write {path text} {
    file mkdir [file dirname $path]
    modelbench::write $path $text
}
