# ---------------------------------------------------------------------------
# datasheet_rows.tcl  characteristics table from a signoff run
# ---------------------------------------------------------------------------

package require json

namespace eval datasheet {}

proc datasheet::slurp {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Row names in the order of the run's specification table, with the worst
# figure of each. The figures leave out a row that measured nothing and the
# spec items leave out stretch rows, so the two lists are merged in order.
proc datasheet::names {report} {
    set data [json::json2dict [slurp $report]]
    if {![dict exists $data checks spec items] || ![dict exists $data figures]} {
        error "$report has no spec items or figures"
    }
    set names {}
    set worst {}
    dict for {key value} [dict get $data figures] {
        if {[regexp {^spec\.(.+)$} $key -> name]} {
            lappend names $name
            dict set worst $name $value
        }
    }

    # A row without a figure goes before the next row that has one. Such a
    # row cannot have passed, and a passing item without a figure (the list
    # of corners) is not a row.
    set items {}
    set failed {}
    foreach item [dict get $data checks spec items] {
        lappend items [dict get $item name]
        if {[dict get $item status] ne "pass"} {
            lappend failed [dict get $item name]
        }
    }
    foreach name $items index [lsearch -all $items *] {
        if {$name in $names || $name ni $failed} {
            continue
        }
        set at end
        foreach next [lrange $items $index+1 end] {
            if {$next in $names} {
                set at [lsearch -exact $names $next]
                break
            }
        }
        set names [linsert $names $at $name]
    }
    if {![llength $names]} {
        error "$report has no spec items"
    }
    list $names $worst
}

# Cells of each body line of table.md: about, limit, worst, unit, where,
# least, greatest, status
proc datasheet::table {path} {
    set rows {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "| Row |*" $line] || [string match "|---*" $line]} {
            continue
        }
        if {![string match "|*|" $line]} {
            error "$path: cannot read \"$line\""
        }
        set cells {}
        foreach cell [lrange [split $line |] 1 end-1] {
            lappend cells [string trim $cell]
        }
        if {[llength $cells] != 8} {
            error "$path: [llength $cells] columns in \"$line\""
        }
        lappend rows $cells
    }
    return $rows
}

# Every value of values.csv by row name, each a pair of where and value
proc datasheet::values {path} {
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header \"[lindex $lines 0]\""
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: cannot read \"$line\""
        }
        lassign $fields name where value
        if {![string is double -strict $value] || $value != $value} {
            error "$path: $name at $where is \"$value\", not a number"
        }
        dict lappend values $name [list $where $value]
    }
    return $values
}

# Least, typical and greatest of one row. The typical value is the median
# of the tt values without mismatch, empty where the row has none. Other
# corners may start with tt (tt_hot), so the corner must be tt alone.
proc datasheet::spread {pairs} {
    set all {}
    set typical {}
    foreach pair $pairs {
        lassign $pair where value
        lappend all $value
        if {[regexp {^tt( |$)} $where] && ![string match "*sample*" $where]} {
            lappend typical $value
        }
    }
    set all [lsort -real $all]
    set median ""
    set count [llength $typical]
    if {$count} {
        set typical [lsort -real $typical]
        if {$count % 2} {
            set median [lindex $typical [expr {$count / 2}]]
        } else {
            set median [expr {([lindex $typical [expr {$count / 2 - 1}]] + [lindex $typical [expr {$count / 2}]]) / 2.0}]
        }
    }
    list [lindex $all 0] $median [lindex $all end]
}

proc datasheet::format {value} {
    if {$value eq ""} {
        return "--"
    }
    return [::format %.4g $value]
}

# ---------------------------------------------------------------------------
# The table
# ---------------------------------------------------------------------------

proc datasheet::rows {folder run} {
    lassign [names [file join $folder report.json]] names worst
    set table [table [file join $folder spec table.md]]
    set values [values [file join $folder spec values.csv]]
    if {[llength $names] != [llength $table]} {
        error "[llength $names] spec rows against [llength $table] rows of table.md"
    }

    # Each printed worst figure must be the report's, so that no row is
    # paired with another's text
    foreach name $names cells $table {
        set printed [lindex $cells 2]
        if {$printed eq "" && ![dict exists $worst $name]} {
            continue
        }
        if {![dict exists $worst $name] || ![string is double -strict $printed]
                || abs($printed - [dict get $worst $name]) > 1e-3 * abs([dict get $worst $name]) + 1e-12} {
            error "row $name does not match \"[lindex $cells 0]\" of table.md"
        }
    }

    set out {}
    lappend out ".. Generated by scripts/datasheet_rows.tcl from $run. Do not edit."
    lappend out ""
    lappend out ".. list-table::"
    lappend out "   :header-rows: 1"
    lappend out "   :widths: 34 14 8 8 8 6 22"
    lappend out ""
    lappend out "   * - Parameter and conditions"
    lappend out "     - Limit"
    lappend out "     - Min"
    lappend out "     - Typ"
    lappend out "     - Max"
    lappend out "     - Unit"
    lappend out "     - Status"
    foreach name $names cells $table {
        lassign $cells about limit - unit - - - status
        if {[dict exists $values $name]} {
            lassign [spread [dict get $values $name]] least typical greatest
        } else {
            lassign {"" "" ""} least typical greatest
        }
        lappend out "   * - $about ($name)"
        lappend out "     - $limit"
        lappend out "     - [format $least]"
        lappend out "     - [format $typical]"
        lappend out "     - [format $greatest]"
        lappend out "     - $unit"
        lappend out "     - $status"
    }
    set lines {}
    foreach line $out {
        lappend lines [string trimright $line]
    }
    return [join $lines \n]\n
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet_rows.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/datasheet_rows.tcl RUN_FOLDER \"RUN\""
        exit 2
    }
    puts -nonewline [datasheet::rows {*}$argv]
}
