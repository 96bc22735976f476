# ---------------------------------------------------------------------------
# config.tcl  reader for the signoff TOML files
# ---------------------------------------------------------------------------

namespace eval ::config {}

# ---------------------------------------------------------------------------
# Statements
# ---------------------------------------------------------------------------

# Only the keys that the build needs are decoded, but every statement must be
# split correctly, so strings, comments and multi-line arrays are all followed.
proc ::config::statements {text} {
    set statements {}
    set current    ""
    set depth      0
    set length     [string length $text]

    for {set i 0} {$i < $length} {incr i} {
        set char [string index $text $i]
        switch -- $char {
            "\"" - "'" {
                set triple [string repeat $char 3]
                if {[string range $text $i [expr {$i + 2}]] eq $triple} {
                    set end [string first $triple $text [expr {$i + 3}]]
                    if {$end < 0} {
                        error "unterminated multi-line string"
                    }
                    incr end 2
                } else {
                    set end $i
                    while 1 {
                        incr end
                        set next [string index $text $end]
                        if {$next eq "" || $next eq "\n"} {
                            error "unterminated string"
                        }
                        if {$char eq "\"" && $next eq "\\"} {
                            incr end
                            continue
                        }
                        if {$next eq $char} {
                            break
                        }
                    }
                }
                append current [string range $text $i $end]
                set i $end
            }
            "#" {
                set end [string first "\n" $text $i]
                if {$end < 0} {
                    set end $length
                }
                set i [expr {$end - 1}]
            }
            "\[" - "\{" {
                if {$depth == 0 && [string trim $current] eq "" && $char eq "\["} {
                    set end [string first "\n" $text $i]
                    if {$end < 0} {
                        set end $length
                    }
                    set header [string range $text $i [expr {$end - 1}]]
                    regsub {\s*#.*$} $header "" header
                    lappend statements [string trim $header]
                    set current ""
                    set i [expr {$end - 1}]
                } else {
                    incr depth
                    append current $char
                }
            }
            "\]" - "\}" {
                incr depth -1
                if {$depth < 0} {
                    error "unbalanced \"$char\""
                }
                append current $char
            }
            "\n" {
                if {$depth == 0} {
                    if {[string trim $current] ne ""} {
                        lappend statements [string trim $current]
                    }
                    set current ""
                } else {
                    append current " "
                }
            }
            default {
                append current $char
            }
        }
    }

    if {$depth != 0} {
        error "unbalanced brackets at the end of the file"
    }
    if {[string trim $current] ne ""} {
        lappend statements [string trim $current]
    }
    return $statements
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

# Returns a dict of top (key value), tables (name, key value) and arrays
# (name, list of key value), with every value still as written.
proc ::config::parse {path} {
    set file [open $path]
    set text [read $file]
    close $file

    set top    {}
    set tables {}
    set arrays {}
    set where  top

    if {[catch {statements $text} statements]} {
        error "$path: $statements"
    }
    foreach statement $statements {
        if {[regexp {^\[\[\s*(.+?)\s*\]\]$} $statement -> name]} {
            dict lappend arrays $name {}
            set where [list array $name]
        } elseif {[regexp {^\[\s*(.+?)\s*\]$} $statement -> name]} {
            set where [list table $name]
        } elseif {[regexp {^([^=\[\{]+?)\s*=\s*(.+)$} $statement -> key value]} {
            switch -- [lindex $where 0] {
                top {
                    dict set top $key $value
                }
                table {
                    dict set tables [lindex $where 1] $key $value
                }
                array {
                    set name    [lindex $where 1]
                    set entries [dict get $arrays $name]
                    set entry   [lindex $entries end]
                    dict set entry $key $value
                    lset entries end $entry
                    dict set arrays $name $entries
                }
            }
        } else {
            error "$path: cannot read \"$statement\""
        }
    }
    return [dict create top $top tables $tables arrays $arrays]
}

# A string, or an array of strings, as a Tcl list.
proc ::config::strings {value} {
    set value [string trim $value]
    set array [regexp {^\[(.*)\]$} $value -> inner]
    if {!$array} {
        set inner $value
    }

    set pattern {"(?:[^"\\]|\\.)*"|'[^']*'}
    set rest    [regsub -all $pattern $inner ""]
    set filler  [expr {$array ? " \t," : " \t"}]
    if {[string trim $rest $filler] ne ""} {
        error "not a string or an array of strings: $value"
    }

    set strings {}
    foreach literal [regexp -all -inline $pattern $inner] {
        set body [string range $literal 1 end-1]
        if {[string index $literal 0] eq "\""} {
            set body [subst -nocommands -novariables $body]
        }
        lappend strings $body
    }
    if {!$array && [llength $strings] != 1} {
        error "not a single string: $value"
    }
    return $strings
}

# ---------------------------------------------------------------------------
# Queries
# ---------------------------------------------------------------------------

proc ::config::includes {path} {
    set top [dict get [parse $path] top]
    if {![dict exists $top include]} {
        return {}
    }
    if {[catch {strings [dict get $top include]} includes]} {
        error "$path: include is $includes"
    }
    return $includes
}

proc ::config::benches {path} {
    set arrays  [dict get [parse $path] arrays]
    set benches {}
    if {[dict exists $arrays bench]} {
        foreach entry [dict get $arrays bench] {
            if {![dict exists $entry name]} {
                error "$path: a \[\[bench\]\] has no name"
            }
            lappend benches [lindex [strings [dict get $entry name]] 0]
        }
    }
    return $benches
}

# The configuration's name, which is also the name of its build/signoff/
# folder. Entries of [vars] are replaced with their defaults.
proc ::config::name {path} {
    set config [parse $path]
    set top    [dict get $config top]
    if {![dict exists $top name]} {
        return [file rootname [file tail $path]]
    }
    set name [lindex [strings [dict get $top name]] 0]

    set tables [dict get $config tables]
    if {[dict exists $tables vars]} {
        set keys {}
        foreach key [dict keys [dict get $tables vars]] {
            lappend keys [list [string length $key] $key]
        }

        # Longest first, so that $variant is not taken for $var
        set map {}
        foreach pair [lsort -integer -decreasing -index 0 $keys] {
            set key   [lindex $pair 1]
            set value [lindex [strings [dict get $tables vars $key]] 0]
            lappend map "\${$key}" $value "\$$key" $value
        }
        set name [string map $map $name]
    }
    return $name
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2 || [lindex $::argv 0] ni {benches includes name}} {
        puts stderr "usage: tclsh scripts/config.tcl benches|includes|name FILE"
        exit 2
    }
    lassign $::argv query path
    if {[catch {config::$query $path} result]} {
        puts stderr "config.tcl: $result"
        exit 1
    }
    if {$query eq "name"} {
        puts $result
    } else {
        foreach line $result {
            puts $line
        }
    }
}
