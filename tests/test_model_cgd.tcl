# ---------------------------------------------------------------------------
# test_model_cgd.tcl  weight of the pass Cgd in the model
# ---------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. benches model.tcl]
set ::parameters [file join $here cases model_ff_hot_parameters.txt]
set ::scratch [file normalize [file join $here .. build tests model_cgd]]
set ::osdi [file normalize [file join $here .. build model cahoot_rail.osdi]]

# The model at ff_hot, 10 mA and 200 pF, with the parameters as given
proc model_run {name parameters} {
    if {![file exists $::osdi]} {
        error "$::osdi is not built"
    }
    file mkdir $::scratch
    set deck [file join $::scratch $name.sp]
    modelbench::write $deck [modelbench::model_deck $::osdi $parameters 1.98 125 0.01 200e-12]
    modelbench::readings [modelbench::simulate $deck] [modelbench::model_names]
}

proc without_cgd {parameters} {
    dict set parameters cgd_weak 0
    dict set parameters cgd_strong 0
    return $parameters
}

test parameter_file_garbled {
    set path [file join $::scratch garbled.txt]
    file mkdir $::scratch
    foreach text {"" "# only a comment\n" "cc 1.5e-12 pF\n" "cc abc\n" "cc 1e-12\ncc 2e-12\n"} {
        modelbench::write $path $text
        check::fails [list modelbench::read_parameters $path]
    }
}

test fitted_model_regulates {
    set fitted [model_run fitted [modelbench::read_parameters $::parameters]]
    modelbench::regulates [dict get $fitted model_vout]
    if {!([dict get $fitted margin_full_deg] > 45)} {
        error "margin at 10 mA is [dict get $fitted margin_full_deg] deg"
    }
}

# Design review case 4 expects more than 2 dB
test cgd_moves_psrr {
    set parameters [modelbench::read_parameters $::parameters]
    set fitted [model_run fitted $parameters]
    set bare   [model_run bare [without_cgd $parameters]]
    set moved [expr {abs([dict get $bare psrr_100k_db] - [dict get $fitted psrr_100k_db])}]
    if {!($moved > 2)} {
        error "removing Cgd moves PSRR at 100 kHz by [format %.2f $moved] dB"
    }
}

test cgd_holds_margin {
    set parameters [modelbench::read_parameters $::parameters]
    set bare [model_run bare [without_cgd $parameters]]
    if {!([dict get $bare margin_full_deg] < 35)} {
        error "without Cgd the margin at 10 mA is still [dict get $bare margin_full_deg] deg"
    }
}
