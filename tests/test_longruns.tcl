# ---------------------------------------------------------------------------
# test_longruns.tcl  load generator, step statistics and ripple figures
# ---------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. longruns common.tcl]
source [file join $here .. longruns measure.tcl]
source [file join $here .. longruns loadpwl.tcl]
set ::cases [file join $here cases]
set ::scratch [file normalize [file join $here .. build tests longruns]]

proc scratch_file {name text} {
    file mkdir $::scratch
    set path [file join $::scratch $name]
    modelbench::write $path $text
    return $path
}

# ---- synthetic load steps -----------------------------------------------------

# VOUT through piecewise-linear corners, sampled every 10 ns from 0 to 40 us
proc corners_wave {corners} {
    set times {}
    set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        set t [expr {$index * 10e-9}]
        lappend times $t
        lappend values [measure::value_at [lmap c $corners {lindex $c 0}] [lmap c $corners {lindex $c 1}] $t]
    }
    return [list $times $values]
}

# A rising step at 10 us dips to 1.050 V and settles at 1.195 V (it leaves
# the band last at 11.57 us), a falling step at 21 us peaks at 1.281 V and
# settles at 1.200 V (last outside at 23.00 us), and a small rising step at
# 32 us dips by 5 mV and stays in the band.
set ::step_corners {
    {0 1.200} {10e-6 1.200} {10.2e-6 1.050} {11.7e-6 1.195} {21e-6 1.195}
    {21.3e-6 1.281} {23.3e-6 1.200} {32e-6 1.200} {32.1e-6 1.195} {32.5e-6 1.200} {40e-6 1.200}
}
set ::step_edges {{10e-6 1e-4 1e-2} {21e-6 1e-2 1e-4} {32e-6 1e-4 2e-4}}

proc known_steps {} {
    lassign [corners_wave $::step_corners] times values
    return [measure::steps $times $values $::step_edges 40e-6]
}

# ---- synthetic ripple ---------------------------------------------------------

# VIN with 10 mV and VOUT with 1 mV at 100 kHz, VOUT shifted in phase and
# carrying a third harmonic, on an uneven time grid over five periods
proc ripple_wave {input output} {
    set frequency 1e5
    set omega [expr {2 * acos(-1) * $frequency}]
    set times {}
    set vin {}
    set vout {}
    set t 0.0
    while {$t <= 5e-5} {
        lappend times $t
        lappend vin  [expr {1.8 + $input * sin($omega * $t)}]
        lappend vout [expr {1.2 + $output * sin($omega * $t + 0.7) + 0.2e-3 * sin(3 * $omega * $t)}]
        set t [expr {$t + 1e-5 / 300 * (1 + 0.5 * sin(0.37 * $omega * $t))}]
    }
    return [list $times $vin $vout]
}

# ---------------------------------------------------------------------------
# Load generator
# ---------------------------------------------------------------------------

# Park and Miller give 1043618065 as the state after 10000 draws from seed 1
test generator_known_sequence {
    set state 1
    for {set k 0} {$k < 10000} {incr k} {
        loadpwl::random state
    }
    check::equal $state 1043618065
}

test generator_repeats_with_seed {
    set first  [loadpwl::levels 12345 200 1e-4 1e-2]
    set second [loadpwl::levels 12345 200 1e-4 1e-2]
    set other  [loadpwl::levels 54321 200 1e-4 1e-2]
    check::equal $first $second
    if {$first eq $other} {
        error "two seeds gave the same levels"
    }
    check::equal [llength $first] 201
}

# Log-uniform levels put half the steps below 1 mA, where uniform ones
# would put a tenth
test generator_levels_log_uniform {
    set levels [loadpwl::levels 12345 1000 1e-4 1e-2]
    set below 0
    foreach level $levels {
        if {$level < 1e-4 || $level > 1e-2} {
            error "level $level lies outside 0.1 mA to 10 mA"
        }
        if {$level < 1e-3} {
            incr below
        }
    }
    check::near [expr {double($below) / [llength $levels]}] 0.5 0.05
}

test generator_edges_and_source {
    set edges [loadpwl::edges {1e-4 5e-3 2e-4 8e-3} 20e-6 1e-6 10e-6]
    check::equal [llength $edges] 3
    foreach item $edges start {20e-6 31e-6 42e-6} from {1e-4 5e-3 2e-4} to {5e-3 2e-4 8e-3} {
        check::near [lindex $item 0] $start 1e-15
        check::equal [lindex $item 1] $from
        check::equal [lindex $item 2] $to
    }
    set stop [loadpwl::stop $edges 1e-6 10e-6]
    check::near $stop 53e-6 1e-15
    set text [loadpwl::source_text $edges 1e-6 $stop title]
    set numbers [regexp -all -inline {[0-9.]+e[-+][0-9]+} $text]
    check::equal [llength $numbers] [expr {2 * (2 * [llength $edges] + 2) - 1}]
    check::near [lindex $numbers 3] 21e-6 1e-15
    check::near [lindex $numbers 4] 5e-3 1e-9
}

test generator_written_edges_read_back {
    set folder [file join $::scratch generator]
    set stop [loadpwl::write $folder 7 12]
    set edges [measure::read_edges [file join $folder edges.txt]]
    check::equal [llength $edges] 12
    check::near $stop [expr {20e-6 + 12 * 11e-6}] 1e-15
}

test generator_bad_arguments_fail {
    check::fails {loadpwl::levels 0 10 1e-4 1e-2} *seed*
    check::fails {loadpwl::levels 1.5 10 1e-4 1e-2} *seed*
    check::fails {loadpwl::levels 1 0 1e-4 1e-2} *count*
    check::fails {loadpwl::levels 1 10 1e-2 1e-4} *range*
    check::fails {loadpwl::levels 1 10 0 1e-2} *range*
}

# ---------------------------------------------------------------------------
# Step figures
# ---------------------------------------------------------------------------

test steps_known_answer {
    set steps [known_steps]
    check::equal [llength $steps] 3
    lassign $steps rise fall small
    check::near [dict get $rise undershoot] 0.150 1e-9
    check::near [dict get $rise settling] 1.57e-6 1e-12
    check::near [dict get $fall peak] 1.281 1e-9
    check::near [dict get $fall settling] 2.00e-6 1e-12
    check::near [dict get $small undershoot] 0.005 1e-9
    check::equal [dict get $small settling] 0.0
}

# A rising load gives no release peak and a falling one no undershoot
test steps_edge_direction {
    lassign [known_steps] rise fall
    check::equal [dict exists $rise peak] 0
    check::equal [dict exists $fall undershoot] 0
    set swapped [lmap edge $::step_edges {list [lindex $edge 0] [lindex $edge 2] [lindex $edge 1]}]
    lassign [corners_wave $::step_corners] times values
    lassign [measure::steps $times $values $swapped 40e-6] rise fall
    check::near [dict get $rise peak] 1.200 1e-9
    check::near [dict get $fall undershoot] 0.0 1e-9
}

test steps_summary_of_known_answer {
    set summary [measure::step_summary [known_steps]]
    check::equal [dict get $summary undershoot count] 2
    check::near [dict get $summary undershoot max] 0.150 1e-9
    check::near [dict get $summary undershoot min] 0.005 1e-9
    check::equal [dict get $summary undershoot worst] 0
    check::equal [dict get $summary peak worst] 1
    check::equal [dict get $summary settling worst] 1
    check::equal [dict get $summary settling over] 0
}

test step_summary_worst_in_both_orders {
    foreach order {{0.1 0.2} {0.2 0.1}} worst {2 0} {
        lassign $order first last
        set steps [list \
            [dict create index 0 undershoot $first settling 1e-6] \
            [dict create index 1 peak 1.25 settling 3e-6] \
            [dict create index 2 undershoot $last settling 2e-6]]
        set summary [measure::step_summary $steps]
        check::equal [dict get $summary undershoot worst] $worst
        check::equal [dict get $summary undershoot max] 0.2
        check::equal [dict get $summary settling worst] 1
        check::equal [dict get $summary peak count] 1
    }
}

test steps_short_waveform_fails {
    lassign [corners_wave $::step_corners] ::times ::values
    check::fails {measure::steps $::times $::values $::step_edges 41e-6} *ends*
}

test steps_unregulated_start_fails {
    lassign [corners_wave {{0 0.6} {40e-6 0.6}}] ::times ::values
    check::fails {measure::steps $::times $::values $::step_edges 40e-6} *regulated*
}

# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

test percentile_and_median {
    set values {}
    for {set k 100} {$k >= 1} {incr k -1} {
        lappend values $k
    }
    check::equal [measure::percentile $values 99] 99
    check::equal [measure::percentile $values 100] 100
    check::equal [measure::percentile $values 1] 1
    check::equal [measure::median $values] 50.5
    check::equal [measure::median {7 1 4}] 4
    check::equal [measure::percentile {3.5} 99] 3.5
    check::fails {measure::percentile {} 99}
    check::fails {measure::percentile {1 2} 0}
}

test summary_worst_in_both_orders {
    set rising [measure::summary {0.1 0.5 0.3} 0.4]
    set falling [measure::summary {0.5 0.1 0.3} 0.4]
    check::equal [dict get $rising worst] 1
    check::equal [dict get $falling worst] 0
    foreach summary [list $rising $falling] {
        check::equal [dict get $summary max] 0.5
        check::equal [dict get $summary min] 0.1
        check::equal [dict get $summary median] 0.3
        check::equal [dict get $summary over] 1
    }
    check::fails {measure::summary {} 1}
}

# ---------------------------------------------------------------------------
# Ripple figures
# ---------------------------------------------------------------------------

test ripple_known_answer {
    lassign [ripple_wave 10e-3 1e-3] times vin vout
    check::near [measure::fundamental $times $vin 1e5 4] 10e-3 1e-6
    check::near [measure::fundamental $times $vout 1e5 4] 1e-3 1e-6
    check::near [measure::ripple_gain_db $times $vin $vout 1e5 4] -20.0 0.02
}

test ripple_order_and_scale {
    lassign [ripple_wave 10e-3 2e-3] times vin vout
    check::near [measure::ripple_gain_db $times $vin $vout 1e5 4] -13.98 0.02
    check::near [measure::ripple_gain_db $times $vout $vin 1e5 4] 13.98 0.02
}

test ripple_unmeasurable_fails {
    lassign [ripple_wave 10e-3 1e-3] ::times ::vin ::vout
    set ::flat [lmap v $::vin {expr {1.8}}]
    check::fails {measure::fundamental $::times $::vin 1e5 6} *shorter*
    check::fails {measure::fundamental $::times $::vin 0 4}
    check::fails {measure::ripple_gain_db $::times $::flat $::vout 1e5 4} *ripple*
}

test peak_to_peak_known_answer {
    set times {0 1 2 3 4 5 6}
    set values {1.5 1.0 1.05 1.0 1.05 1.0 1.05}
    check::near [measure::peak_to_peak $times $values 1] 0.05 1e-12
    check::near [measure::peak_to_peak $times $values 0] 0.5 1e-12
    check::fails {measure::peak_to_peak {0 1 2} {1.0 1.1 1.0} 2} *ends*
}

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

test waveform_files_read {
    set path [scratch_file wave.txt " 0.0 1.2 1.8\n 1e-8 1.21 1.8\n\n 2e-8 1.19 1.8\n"]
    lassign [measure::read_waveform $path 3] times vout vin
    foreach actual [concat $times $vout $vin] expected {0 1e-8 2e-8 1.2 1.21 1.19 1.8 1.8 1.8} {
        check::equal $actual $expected
    }
}

test waveform_files_garbled_fail {
    check::fails [list measure::read_waveform [file join $::cases longruns_wave_garbled.txt] 2] *number*
    check::fails [list measure::read_waveform [file join $::cases longruns_wave_short.txt] 2] *values*
    check::fails [list measure::read_waveform [file join $::cases longruns_wave_backwards.txt] 2] *time*
    check::fails [list measure::read_waveform [file join $::cases longruns_wave_garbled.txt] 3] *values*
    check::fails [list measure::read_waveform [file join $::scratch missing.txt] 2] *exist*
    check::fails [list measure::read_waveform [scratch_file empty.txt ""] 2] {*no waveform*}
}

test edge_files_garbled_fail {
    check::fails [list measure::read_edges [file join $::cases longruns_edges_garbled.txt]] *number*
    check::fails [list measure::read_edges [file join $::cases longruns_edges_order.txt]] *later*
    check::fails [list measure::read_edges [scratch_file edges_flat.txt "1e-5 1e-3 1e-3\n"]] *change*
    check::fails [list measure::read_edges [scratch_file edges_none.txt "# none\n"]] {*no edge*}
    check::fails [list measure::read_edges [file join $::scratch missing.txt]] *exist*
}

test run_conditions_read {
    set header [scratch_file header.spice "* tt\n.temp 27\n.param vdd=1.8\n.param vlogic=1.2\n"]
    set conditions [longrun::conditions $header]
    check::equal [dict get $conditions temp] 27
    check::equal [dict get $conditions vdd] 1.8
    check::fails {longrun::conditions [scratch_file no_temp.spice ".param vdd=1.8\n"]} *temp*
    check::fails {longrun::conditions [scratch_file no_vdd.spice ".temp 27\n"]} *vdd*
    check::fails {longrun::conditions [scratch_file bad_vdd.spice ".temp 27\n.param vdd=high\n"]} *number*
}

test deck_fields_all_filled {
    check::fails {longrun::deck longruns/longstep.sp {temp 27 vdd 1.8}} *unfilled*
}

# ---------------------------------------------------------------------------
# Model deck
# ---------------------------------------------------------------------------

# Four steps on the model with the ff_hot parameters, through the committed
# deck, the generator and the step figures
test longstep_deck_runs {
    set folder [file join $::scratch deck]
    file delete -force $folder
    set stop [loadpwl::write $folder 12345 4]
    set card [file join $folder model_card.sp]
    longrun::write $card [longrun::model_card [modelbench::read_parameters \
            [file join $::cases model_ff_hot_parameters.txt]]]
    set deck [file join $folder longstep.sp]
    longrun::write $deck [longrun::deck longruns/longstep.sp [dict create temp 125 vdd 1.98 \
            card $card load [file join $folder load.sp] osdi [longrun::osdi] cload 50p \
            stop [format %.9e $stop]]]
    longrun::simulate $deck "longstep done"
    lassign [measure::read_waveform [file join $folder vout.txt] 2] times vout
    set steps [measure::steps $times $vout [measure::read_edges [file join $folder edges.txt]] $stop]
    check::equal [llength $steps] 4
    foreach step $steps {
        if {!([dict get $step settling] < 5e-6)} {
            error "step [dict get $step index] settles in [dict get $step settling] s"
        }
    }
}
