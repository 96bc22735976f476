# ---------------------------------------------------------------------------
# test_datasheet_rows.tcl  characteristics table from a signoff run
# ---------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. scripts datasheet_rows.tcl]
set ::case [file join $here cases datasheet_run]
set ::scratch [file normalize [file join $here .. build tests datasheet_rows]]

# A copy of the stand-in run with one file replaced
proc variant {file text} {
    file delete -force $::scratch
    file mkdir [file dirname $::scratch]
    file copy $::case $::scratch
    set handle [open [file join $::scratch $file] w]
    puts -nonewline $handle $text
    close $handle
    return $::scratch
}

proc body {folder} {
    set lines {}
    foreach line [split [datasheet::rows $folder "stand-in run"] \n] {
        if {[string match "   \\* - *" $line] || [string match "     - *" $line]} {
            lappend lines [string trim [string range $line 6 end]]
        }
    }
    return [lrange $lines 7 end]
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test least_typical_greatest {
    set cells [body $::case]
    check::equal [lrange $cells 0 6] {{Loop gain, stand-in (gain)} {at least 40} 41.5 48 52 dB {met on the schematic}}
}

test stretch_and_unmeasured_rows_in_order {
    set cells [body $::case]
    check::equal [lindex $cells 7] {Loop gain, stretch, stand-in (gain_stretch)}
    check::equal [lrange $cells 14 18] {{Model error, stand-in (model_error)} {at most 3} -- -- --}
    check::equal [lrange $cells 21 25] {{Quiescent current, stand-in (iq)} {at most 80} 66 66 66}
}

test extremes_in_either_order {
    set text "row,where,value,unit,netlist\n"
    foreach value {41.5 52 50 46} {
        append text "gain,tt x=$value,$value,dB,schematic\n"
    }
    append text "gain_stretch,ss_cold,41.5,dB,schematic\niq,tt,66,uA,schematic\n"
    check::equal [lrange [body [variant spec/values.csv $text]] 2 4] {41.5 48 52}
    set text "row,where,value,unit,netlist\n"
    foreach value {46 50 52 41.5} {
        append text "gain,tt x=$value,$value,dB,schematic\n"
    }
    append text "gain_stretch,ss_cold,41.5,dB,schematic\niq,tt,66,uA,schematic\n"
    check::equal [lrange [body [variant spec/values.csv $text]] 2 4] {41.5 48 52}
}

test samples_left_out_of_typical {
    set text "row,where,value,unit,netlist\ngain,tt,40,dB,schematic\ngain,tt sample 1,80,dB,schematic\n"
    append text "gain_stretch,ss_cold,41.5,dB,schematic\niq,tt,66,uA,schematic\n"
    check::equal [lrange [body [variant spec/values.csv $text]] 2 4] {40 40 80}
}

test other_tt_corners_left_out_of_typical {
    set text "row,where,value,unit,netlist\ngain,tt_hot x=1,44,dB,schematic\ngain,tt x=1,50,dB,schematic\n"
    append text "gain,tt,46,dB,schematic\ngain,tt_hot,60,dB,schematic\n"
    append text "gain_stretch,ss_cold,41.5,dB,schematic\niq,tt,66,uA,schematic\n"
    check::equal [lrange [body [variant spec/values.csv $text]] 2 4] {44 48 60}
    set text "row,where,value,unit,netlist\ngain,tt_hot,44,dB,schematic\n"
    append text "gain_stretch,ss_cold,41.5,dB,schematic\niq,tt,66,uA,schematic\n"
    check::equal [lrange [body [variant spec/values.csv $text]] 2 4] {44 -- 44}
}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test missing_values_fail {
    variant spec/values.csv ""
    file delete [file join $::scratch spec values.csv]
    check::fails {datasheet::rows $::scratch run} "*values.csv is missing"
}

test garbled_value_fails {
    variant spec/values.csv "row,where,value,unit,netlist\ngain,tt,4x1,dB,schematic\n"
    check::fails {datasheet::rows $::scratch run} "*not a number"
}

test short_line_fails {
    variant spec/values.csv "row,where,value,unit,netlist\ngain,tt,41\n"
    check::fails {datasheet::rows $::scratch run} "*cannot read*"
}

test missing_row_of_table_fails {
    variant spec/table.md "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n| Loop gain, stand-in | at least 40 | 41.5 | dB | ss_cold | 41.5 | 52 | met |\n"
    check::fails {datasheet::rows $::scratch run} "*spec rows against*"
}

test swapped_rows_fail {
    set text "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
    append text "| Quiescent current, stand-in | at most 80 | 66 | uA | tt | 66 | 66 | met |\n"
    append text "| Loop gain, stretch, stand-in | at least 60 | 41.5 | dB | ss_cold | 41.5 | 52 | missed |\n"
    append text "| Model error, stand-in | at most 3 |  | dB |  |  |  | not measured |\n"
    append text "| Loop gain, stand-in | at least 40 | 41.5 | dB | ss_cold | 41.5 | 52 | met |\n"
    variant spec/table.md $text
    check::fails {datasheet::rows $::scratch run} "*does not match*"
}

test garbled_report_fails {
    variant report.json "\{\"verdict\": "
    check::fails {datasheet::rows $::scratch run}
}
