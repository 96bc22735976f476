# ---------------------------------------------------------------------------
# test_layout_rules.tcl  LU.b and wide-line spacing on tiny layouts
# ---------------------------------------------------------------------------

set ::root    [file normalize [file join [file dirname [info script]] ..]]
set ::folder  [file join $::root build tests layout_rules]
set ::script  [file join $::root scripts layout_rules.py]
set ::wrapper [file join $::root scripts layout_rules.sh]

# the Python with the klayout module, python3 unless PYTHON_EXE names one
proc python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# The layouts are drawn once, on the first test that needs them
proc generate {} {
    if {[info exists ::generated]} {
        return
    }
    file delete -force $::folder
    exec [python] [file join $::root tests cases layout_rules_cases.py] $::folder
    set ::generated 1
}

proc gds {name} {
    return [file join $::folder $name.gds]
}

# ---------------------------------------------------------------------------
# Running and reading
# ---------------------------------------------------------------------------

# Returns the exit status, stdout and stderr of a command
proc execute {command} {
    set errors [file join $::folder stderr.txt]
    set status 0
    if {[catch {exec {*}$command 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[lindex $command 0] did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set file [open $errors]
    set stderr [read $file]
    close $file
    return [list $status $output $stderr]
}

# Every line is either a violation or one of exactly two figures, and the
# figures count the violations.
proc parse {output} {
    set figures    {}
    set violations {}
    set number {(-?[0-9.]+)}
    set pattern "^(\\S+) +(\\S+ \[0-9\]+/\[0-9\]+) +(.*\\S) +\\($number, $number\\) to \\($number, $number\\) um\$"
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "figure $name printed twice"
            }
            dict set figures $name $value
        } elseif {[regexp $pattern $line -> rule layer text left bottom right top]} {
            lappend violations [dict create rule $rule layer $layer text $text \
                    box [list $left $bottom $right $top]]
        } elseif {[string trim $line] ne ""} {
            error "cannot read \"$line\""
        }
    }
    if {[lsort [dict keys $figures]] ne {lu_b_violations wide_space_violations}} {
        error "figures [dict keys $figures], not lu_b_violations and wide_space_violations"
    }
    set lu_b [dict get $figures lu_b_violations]
    set wide [dict get $figures wide_space_violations]
    set rules [lmap violation $violations {dict get $violation rule}]
    check::equal [llength [lsearch -all -exact $rules LU.b]] $lu_b
    check::equal [llength $violations] [expr {$lu_b + $wide}]
    return [dict create lu_b $lu_b wide $wide violations $violations]
}

proc rules {name args} {
    generate
    lassign [execute [list [python] $::script [gds $name] {*}$args]] status output stderr
    if {$status != 0} {
        error "layout_rules.py failed on $name: $stderr"
    }
    return [parse $output]
}

# Runs a command that must fail with a message and print no figure
proc refused {command pattern} {
    generate
    lassign [execute $command] status output stderr
    if {$status == 0} {
        error "{$command} exited 0 and printed \"$output\""
    }
    if {[regexp -line {^\w+ = } $output]} {
        error "{$command} failed but printed a figure: $output"
    }
    if {![string match $pattern $stderr]} {
        error "{$command} said \"[string trim $stderr]\", not \"$pattern\""
    }
}

# Space of a violation line, and its needed space
proc spacing {violation} {
    if {![regexp {^space ([0-9.]+) um, ([0-9.]+) um needed$} [dict get $violation text] \
            -> least needed]} {
        error "no space in \"[dict get $violation text]\""
    }
    return [list $least $needed]
}

proc box_near {actual expected} {
    foreach value $actual wanted $expected {
        check::near $value $wanted 1e-9
    }
}

# The one violation of a case, with rule, layer, least space, needed space
# and place
proc single {name rule layer least needed box} {
    set result [rules $name]
    check::equal [dict get $result wide] 1
    set violation [lindex [dict get $result violations] 0]
    check::equal [dict get $violation rule] $rule
    check::equal [dict get $violation layer] $layer
    lassign [spacing $violation] found_least found_needed
    check::near $found_least $least 1e-9
    check::near $found_needed $needed 1e-9
    box_near [dict get $violation box] $box
}

# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

# case                 LU.b  wide
set ::latch_up_counts {
    lu_axis_19p9         0     0
    lu_axis_20p1         1     0
    lu_diagonal_19p94    0     0
    lu_diagonal_20p08    1     0
    lu_oblique_19p98     0     0
    lu_oblique_20p12     1     0
    lu_long_strip        1     0
    lu_two_beyond        2     0
    lu_nplus_in_nwell    0     0
    lu_blocked           0     0
    lu_tie_in_nwell      1     0
    lu_tie_without_psd   2     0
}

test latch_up_counts {
    foreach {name lu_b wide} $::latch_up_counts {
        set result [rules $name]
        if {[dict get $result lu_b] != $lu_b || [dict get $result wide] != $wide} {
            error "$name: [dict get $result lu_b] and [dict get $result wide], not $lu_b and $wide"
        }
    }
}

# Only the part beyond 20 um is reported. On the diagonal the circle around
# the tie's corner (1, 1) meets y = 15.2 at x = 1 + sqrt(400 - 14.2^2).
test latch_up_places {
    set violation [lindex [dict get [rules lu_axis_20p1] violations] 0]
    check::equal [dict get $violation layer] "Activ 1/0"
    box_near [dict get $violation box] {21.0 0.0 21.1 1.0}

    set violation [lindex [dict get [rules lu_long_strip] violations] 0]
    box_near [dict get $violation box] {21.0 0.0 40.0 1.0}

    set violation [lindex [dict get [rules lu_diagonal_20p08] violations] 0]
    lassign [dict get $violation box] left bottom right top
    set edge [expr {1.0 + sqrt(400.0 - 14.2 ** 2)}]
    check::near $left $edge 0.005
    check::near $bottom $edge 0.005
    check::near $right 15.2 1e-9
    check::near $top 15.2 1e-9
}

# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------

# case                      LU.b  wide
set ::spacing_counts {
    m1_space_0p21             0     1
    m1_space_0p23             0     0
    m2_space_0p23             0     1
    m2_space_0p25             0     0
    m1_width_0p30             0     0
    m1_width_0p31             0     1
    m2_width_0p39             0     0
    m2_width_0p40             0     1
    m1_run_1p00               0     0
    m1_run_1p01               0     1
    m2_run_1p00               0     0
    m2_run_1p01               0     1
    m1_two_wide_0p21          0     1
    m1_wide_0p21              0     1
    m1_wide_shielded          0     1
    m1_narrow_left            0     1
    m2_narrow_left            0     1
    m1_wide_0p59              0     1
    m1_wide_0p61              0     0
    m2_wide_0p59              0     1
    m2_wide_0p61              0     0
    m1_wide_run_10            0     0
    m1_wide_width_10          0     0
    tm2_space_4p9             0     1
    tm2_space_5p1             0     0
    tm2_run_50                0     0
    tm2_width_5               0     0
    tm1_space_4p9             0     0
    m345_space_0p23           0     3
    m345_space_0p25           0     0
    m1_two_gaps_0p20_first    0     2
    m1_two_gaps_0p21_first    0     2
    m1_jog_0p20_below         0     1
    m1_jog_0p21_below         0     1
    both_rules_in_subcell     1     1
}

test spacing_counts {
    foreach {name lu_b wide} $::spacing_counts {
        set result [rules $name]
        if {[dict get $result lu_b] != $lu_b || [dict get $result wide] != $wide} {
            error "$name: [dict get $result lu_b] and [dict get $result wide], not $lu_b and $wide"
        }
    }
}

test spacing_rules_and_layers {
    single m1_space_0p21    M1.e      "Metal1 8/0"      0.21 0.22 {1.0 1.0 1.21 4.0}
    single m2_space_0p23    M2.e      "Metal2 10/0"     0.23 0.24 {1.0 1.0 1.23 4.0}
    single m1_wide_0p59     M1.f      "Metal1 8/0"      0.59 0.60 {12.0 0.0 12.59 15.0}
    single m2_wide_0p59     M2.f      "Metal2 10/0"     0.59 0.60 {12.0 0.0 12.59 15.0}
    single m1_wide_0p21     M1.e/M1.f "Metal1 8/0"      0.21 0.60 {12.0 0.0 12.21 15.0}
    single tm2_space_4p9    TM2.bR    "TopMetal2 134/0" 4.9  5.0  {6.0 0.0 10.9 60.0}
    single m1_two_wide_0p21 M1.e      "Metal1 8/0"      0.21 0.22 {1.0 0.0 1.21 3.0}

    # only the space beside the wide line, not the one past the narrow line
    single m1_wide_shielded M1.f      "Metal1 8/0"      0.25 0.60 {12.0 0.0 12.25 15.0}

    set violations [dict get [rules m345_space_0p23] violations]
    foreach rule {M3.e M4.e M5.e} layer {"Metal3 30/0" "Metal4 50/0" "Metal5 67/0"} \
            bottom {1.0 21.0 41.0} {
        set found [lmap violation $violations {
            if {[dict get $violation rule] ne $rule} continue
            set violation
        }]
        check::equal [llength $found] 1
        set violation [lindex $found 0]
        check::equal [dict get $violation layer] $layer
        check::near [lindex [spacing $violation] 0] 0.23 1e-9
        box_near [dict get $violation box] [list 1.0 $bottom 1.23 [expr {$bottom + 3.0}]]
    }
}

test wide_line_either_side {
    single m1_space_0p21  M1.e "Metal1 8/0"  0.21 0.22 {1.0 1.0 1.21 4.0}
    single m1_narrow_left M1.e "Metal1 8/0"  0.21 0.22 {0.2 1.0 0.41 4.0}
    single m2_space_0p23  M2.e "Metal2 10/0" 0.23 0.24 {1.0 1.0 1.23 4.0}
    single m2_narrow_left M2.e "Metal2 10/0" 0.23 0.24 {0.2 1.0 0.43 4.0}
}

# Each of two violations keeps its own space, in either order
test two_violations_either_order {
    foreach {name left_space right_space right_edge} {
        m1_two_gaps_0p20_first 0.20 0.21 1.39
        m1_two_gaps_0p21_first 0.21 0.20 1.40
    } {
        lassign [dict get [rules $name] violations] left right
        if {[lindex [dict get $left box] 0] > [lindex [dict get $right box] 0]} {
            lassign [list $right $left] left right
        }
        check::near [lindex [spacing $left] 0] $left_space 1e-9
        box_near [dict get $left box] [list 1.0 1.0 [expr {1.0 + $left_space}] 4.0]
        check::near [lindex [spacing $right] 0] $right_space 1e-9
        box_near [dict get $right box] [list $right_edge 1.0 1.6 4.0]
    }
}

# One violation over two runs reports the smaller space, in either order
test least_space_either_order {
    single m1_jog_0p20_below M1.e "Metal1 8/0" 0.20 0.22 {1.0 1.0 1.21 5.0}
    single m1_jog_0p21_below M1.e "Metal1 8/0" 0.20 0.22 {1.0 1.0 1.21 5.0}
}

test both_rules_through_subcells {
    set result [rules both_rules_in_subcell]
    lassign [dict get $result violations] latch space
    check::equal [dict get $latch rule] LU.b
    box_near [dict get $latch box] {21.0 0.0 21.1 1.0}
    check::equal [dict get $space rule] M1.e
    box_near [dict get $space box] {0.0 11.0 0.21 14.0}
}

# Every valid case placed side by side in one cell
test all_cases_together {
    set lu_b 0
    set wide 0
    foreach {name case_lu_b case_wide} [concat $::latch_up_counts $::spacing_counts] {
        incr lu_b $case_lu_b
        incr wide $case_wide
    }
    set result [rules all_cases]
    check::equal [dict get $result lu_b] $lu_b
    check::equal [dict get $result wide] $wide
}

# ---------------------------------------------------------------------------
# Cell and netlist
# ---------------------------------------------------------------------------

test named_cell {
    set result [rules two_tops CASE]
    check::equal [dict get $result wide] 1
    refused [list [python] $::script [gds two_tops] NOCELL] "*no cell NOCELL*"
}

test netlist_names_the_cell {
    set result [rules m1_space_0p21 --netlist [file join $::folder case.spice]]
    check::equal [dict get $result wide] 1
    refused [list [python] $::script [gds m1_space_0p21] \
            --netlist [file join $::folder other.spice]] "*no subcircuit*"
    refused [list [python] $::script [gds m1_space_0p21] \
            --netlist [file join $::folder none.spice]] "*cannot read*"
}

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

test bad_inputs_fail {
    foreach {name pattern} {
        missing    "*no such file*"
        empty_file "*empty file*"
        text_file  "*not a GDS file*"
        truncated  "*unreadable GDS*"
        no_cell    "*no top cell*"
        empty_cell "*holds no shapes*"
        two_tops   "*top cells*"
        bent_metal "*Metal2 is not Manhattan*"
        off_grid   "*off the 0.002 um database grid*"
    } {
        refused [list [python] $::script [gds $name]] $pattern
    }
    refused [list [python] $::script] "*required*"
}

# ---------------------------------------------------------------------------
# Wrapper for signoff
# ---------------------------------------------------------------------------

test wrapper {
    generate
    lassign [execute [list env -u SIGNOFF_NETLIST sh $::wrapper [gds both_rules_in_subcell]]] \
            status output
    check::equal $status 0
    set result [parse $output]
    check::equal [dict get $result lu_b] 1
    check::equal [dict get $result wide] 1

    lassign [execute [list env SIGNOFF_NETLIST=[file join $::folder case.spice] \
            sh $::wrapper [gds m1_space_0p21]]] status output
    check::equal $status 0
    check::equal [dict get [parse $output] wide] 1

    refused [list env SIGNOFF_NETLIST=[file join $::folder other.spice] \
            sh $::wrapper [gds m1_space_0p21]] "*no subcircuit*"
    # a Python that cannot run the script gives no figure
    refused [list env PYTHON_EXE=false sh $::wrapper [gds m1_space_0p21]] "*"
}
