# ---------------------------------------------------------------------------
# test_model.tcl  model bench readings, block values and fit
# ---------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. benches model.tcl]
source [file join $here model_standin.tcl]
set ::cases [file join $here cases]
set ::scratch [file normalize [file join $here .. build tests model]]

# ---- known blocks -------------------------------------------------------------

# Values of tests/cases/model_standin_cells.sp
set ::known {
    gm_pass        0.045      gds_pass       0.6e-3
    cgs            2.2e-12    cgd            0.35e-12
    cdb            1.8e-12    c_wire         0.5e-12
    gm_amp         60e-6      f_amp          40e6
    g_up           0.25e-6    g_down         0.1e-6
    c_up           0.2e-12    c_down         0.3e-12
    c_in           0.4e-12
    rz             20e3       cc             1.5e-12
    c_miller_gate  40e-15     c_miller_out   60e-15
    cff            11.4e-12   c_ff_out       80e-15
    r_upper        30e3       r_lower        15e3
    r_mux          3.3e3      c_tap          0.9e-12
    r_supply       45e3       r_shifter      900e3
}

# Loop levels as the transistor deck prints them
set ::levels {
    full_vout 1.2  full_gate 0.9  full_fb 0.4  psrr_100k_db 23.4
    zero_vout 1.2  zero_gate 1.3  zero_fb 0.4
}

proc standin_blocks {{changes {}}} {
    set header [standin_header $::scratch [dict merge $::known $changes]]

    set deck [file join $::scratch blocks.sp]
    modelbench::write $deck [modelbench::block_deck $header \
            [file join $::cases model_standin_cells.sp] $::levels]
    set text [modelbench::simulate $deck]
    set indices [list $modelbench::low $modelbench::high $modelbench::top]
    set scalars [modelbench::readings $text [modelbench::block_scalars]]
    set phasors [modelbench::phasors [modelbench::readings $text \
            [modelbench::phasor_names [modelbench::block_phasors] $indices]] \
            [modelbench::block_phasors] $indices]
    modelbench::held $scalars $::levels
    return [list $scalars [modelbench::measure $scalars $phasors]]
}

# ---- EKV points of known parameters -------------------------------------------

set ::pass_known {is_pass 3.4e-4 vt_pass 0.595 n_pass 1.36 lambda_pass 0.084}

proc ekv_point {parameters vsg vsd ut} {
    dict with parameters {}
    set u     [expr {($vsg - $vt_pass) / (2 * $n_pass * $ut)}]
    set q     [expr {log(1 + exp($u))}]
    set sigma [expr {1 - exp(-$q)}]
    set saturation [modelbench::saturation $vsd $lambda_pass]
    set current [expr {$is_pass * $q * $q * $saturation}]
    set gm [expr {$is_pass * 2 * $q * $sigma / (2 * $n_pass * $ut) * $saturation}]
    set step 1e-6
    set gds [expr {$is_pass * $q * $q * ([modelbench::saturation [expr {$vsd + $step}] $lambda_pass] -
            [modelbench::saturation [expr {$vsd - $step}] $lambda_pass]) / (2 * $step)}]
    return [dict create current $current gm $gm gds $gds vsg $vsg vsd $vsd]
}

# Block values as measure returns them, from known parameters
proc synthetic_blocks {} {
    set ut [modelbench::thermal_voltage 27]
    set zero [ekv_point $::pass_known 0.50 0.6 $ut]
    set full [ekv_point $::pass_known 0.93 0.6 $ut]
    foreach load {zero full} cgs {1.7e-12 4.2e-12} cgd {0.45e-12 0.16e-12} {
        set point [set $load]
        dict set point cgs $cgs
        dict set point cgd $cgd
        dict set point cdb 2.1e-12
        dict set point c_wire 0.8e-12
        dict set blocks pass $load $point
    }
    foreach load {zero full} gm {54e-6 70e-6} {
        dict set blocks amp $load [dict create gate 0 gm $gm g_up 0.09e-6 g_down 0.02e-6 \
                c_up 0.1e-12 c_down 0.15e-12 c_in 0.28e-12 f_amp 57e6 supply 39e-6]
    }
    dict set blocks miller [dict create rz 19.5e3 cc 1.52e-12 c_gate 10e-15 c_out 13e-15]
    dict set blocks feedforward [dict create cff 11.4e-12 c_out 70e-15]
    dict set blocks divider [dict create r_divider 45.2e3 ratio 0.3332 r_mux 3.0e3 \
            c_tap 0.92e-12 supply 1e-6]
    set levels [dict create zero_gate [expr {1.8 - 0.50}] zero_vout 1.2 \
            full_gate [expr {1.8 - 0.93}] full_vout 1.2]
    return [list $blocks $levels]
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test spice_values {
    foreach {word value} {10m 0.01 200p 2e-10 1Meg 1e6 2u 2e-6 0 0 1.5e3 1500 3k 3000 47f 4.7e-14} {
        check::relative [modelbench::spice_number $word] $value 1e-12
    }
    foreach word {"" abc 10x 1.2.3 m NaN} {
        check::fails [list modelbench::spice_number $word]
    }
}

# An RC pair of known values through the same arithmetic as the Miller block
test series_rc_known {
    set w [modelbench::omega $modelbench::high]
    set r 20e3
    set c 1.5e-12
    set denominator [expr {$r * $r + 1.0 / ($w * $c) ** 2}]
    set re [expr {$r / $denominator}]
    set im [expr {1.0 / ($w * $c) / $denominator}]
    lassign [modelbench::series_rc $re $im $modelbench::high] rz cc
    check::relative $rz $r 0.01
    check::relative $cc $c 0.01

    # a sign slip turns the capacitor into an inductor
    check::fails {modelbench::series_rc $re [expr {-$im}] $modelbench::high} "*no series RC*"
}

test pole_known {
    set f 1e7
    foreach pole {20e6 57e6 150e6} {
        set ratio [expr {$f / $pole}]
        set re [expr {60e-6 / (1 + $ratio * $ratio)}]
        set im [expr {-60e-6 * $ratio / (1 + $ratio * $ratio)}]
        check::relative [modelbench::pole $re $im $modelbench::top] $pole 0.01
    }
    # an inverted amplifier and a phase lead are refused
    check::fails {modelbench::pole -60e-6 -1e-6 $modelbench::top} "*not positive*"
    check::fails {modelbench::pole 60e-6 1e-6 $modelbench::top} "*undecided*"
}

test pass_fit_known {
    set ut [modelbench::thermal_voltage 27]
    set zero [ekv_point $::pass_known 0.50 0.6 $ut]
    set full [ekv_point $::pass_known 0.93 0.6 $ut]
    set fitted [modelbench::fit_pass $zero $full $ut]
    dict for {name value} $::pass_known {
        check::relative [dict get $fitted $name] $value 0.01
    }

    # gm off by a factor of 2 at either load moves n or is_pass far away
    foreach load {zero full} {
        set point [set $load]
        dict set point gm [expr {2 * [dict get $point gm]}]
        set bent [expr {$load eq "zero" ? [list $point $full] : [list $zero $point]}]
        if {![catch {modelbench::fit_pass {*}$bent $ut} result]} {
            if {abs([dict get $result n_pass] / 1.36 - 1) < 0.01 &&
                abs([dict get $result is_pass] / 3.4e-4 - 1) < 0.01} {
                error "a doubled gm at $load load fitted as the known device"
            }
        }
    }
}

test pass_fit_undecided {
    set ut [modelbench::thermal_voltage 27]
    set zero [ekv_point $::pass_known 0.50 0.6 $ut]
    set full [ekv_point $::pass_known 0.93 0.6 $ut]

    # gm/I that rises with current has no EKV solution
    set swapped $zero
    dict set swapped gm [expr {[dict get $full gm] / [dict get $full current] * [dict get $zero current] / 2}]
    check::fails {modelbench::fit_pass $swapped $full $ut} "*undecided*"
    check::fails {modelbench::fit_pass $zero [dict replace $full current -0.01] $ut}
    check::fails {modelbench::fit_pass $zero [dict replace $full gm x] $ut}
    check::fails {modelbench::fit_pass $zero [dict remove $full gds] $ut}
}

test two_point_known {
    lassign [modelbench::two_point 0.01 54e-6 1.0 70e-6] base slope
    check::relative $slope [expr {16e-6 / 0.99}] 1e-9
    check::relative [expr {$base + $slope}] 70e-6 1e-9
    check::fails {modelbench::two_point 0.5 1 0.51 2} "*undecided*"
}

test fit_known {
    lassign [synthetic_blocks] blocks levels
    set parameters [modelbench::fit $blocks $levels 1.8 27]
    dict for {name value} $::pass_known {
        check::relative [dict get $parameters $name] $value 0.01
    }
    foreach {name value} {rz 19.5e3 cc 1.52e-12 cff 11.4e-12 r_divider 45.2e3 ratio 0.3332
            r_mux 3.0e3 c_tap 0.92e-12 f_amp 57e6 c_in 0.28e-12 cdb_pass 2.1e-12 c_wire 0.8e-12
            i_quiescent 40e-6 c_up 0.1e-12 c_down 0.15e-12} {
        check::relative [dict get $parameters $name] $value 0.01
    }

    # the boost weight at each load comes from its pass current
    set weight_zero [expr {tanh([dict get $blocks pass zero current] / 2e-3)}]
    set weight_full [expr {tanh([dict get $blocks pass full current] / 2e-3)}]
    check::relative [expr {[dict get $parameters gm_amp] + [dict get $parameters gm_boost] * $weight_zero}] 54e-6 0.01
    check::relative [expr {[dict get $parameters gm_amp] + [dict get $parameters gm_boost] * $weight_full}] 70e-6 0.01

    # Cgs and Cgd at each load come back through the inversion level
    set q_zero [dict get [modelbench::fit_pass [dict get $blocks pass zero] [dict get $blocks pass full] \
            [modelbench::thermal_voltage 27]] q_zero]
    set sigma [expr {1 - exp(-$q_zero)}]
    foreach {name value} {cgs 1.7e-12 cgd 0.45e-12} {
        set weak   [dict get $parameters ${name}_weak]
        set strong [dict get $parameters ${name}_strong]
        check::relative [expr {$weak + ($strong - $weak) * $sigma}] $value 0.01
    }
}

test fit_refuses {
    lassign [synthetic_blocks] blocks levels

    # inverted amplifier
    set bent $blocks
    dict set bent amp zero gm -54e-6
    dict set bent amp full gm -70e-6
    check::fails {modelbench::fit $bent $levels 1.8 27} "*not positive*"

    # missing and garbled block results
    check::fails {modelbench::fit [dict remove $blocks miller] $levels 1.8 27}
    set bent $blocks
    dict set bent feedforward cff abc
    check::fails {modelbench::fit $bent $levels 1.8 27}
    set bent $blocks
    dict set bent divider ratio 0.9
    check::fails {modelbench::fit $bent $levels 1.8 27} "*off the string*"
    set bent $blocks
    dict set bent miller c_out -1e-12
    check::fails {modelbench::fit $bent $levels 1.8 27} "*negative*"
}

# Every block value from an ngspice run of blocks with known elements
test blocks_known {
    lassign [standin_blocks] scalars blocks
    foreach load {zero full} {
        set pass [dict get $blocks pass $load]
        foreach {name key} {gm gm_pass gds gds_pass cgs cgs cgd cgd cdb cdb c_wire c_wire} {
            check::relative [dict get $pass $name] [dict get $::known $key] 0.01
        }
        set vsg [expr {1.8 - [dict get $::levels ${load}_gate]}]
        set vsd [expr {1.8 - [dict get $::levels ${load}_vout]}]
        check::relative [dict get $pass current] [expr {0.045 * $vsg + 0.6e-3 * $vsd}] 0.01

        set amp [dict get $blocks amp $load]
        foreach name {gm_amp g_up g_down c_up c_down c_in f_amp} {
            set key [expr {$name eq "gm_amp" ? "gm" : $name}]
            check::relative [dict get $amp $key] [dict get $::known $name] 0.01
        }
        check::relative [dict get $amp gate] [dict get $::levels ${load}_gate] 0.01
        check::relative [dict get $amp supply] [expr {1.8 / 45e3}] 0.01
    }

    set miller [dict get $blocks miller]
    foreach {name key} {rz rz cc cc c_gate c_miller_gate c_out c_miller_out} {
        check::relative [dict get $miller $name] [dict get $::known $key] 0.01
    }
    check::relative [dict get $blocks feedforward cff] 11.4e-12 0.01
    check::relative [dict get $blocks feedforward c_out] 80e-15 0.01
    set divider [dict get $blocks divider]
    check::relative [dict get $divider r_divider] 45e3 0.01
    check::relative [dict get $divider ratio] [expr {1.0 / 3}] 0.01
    check::relative [dict get $divider r_mux] 3.3e3 0.01
    check::relative [dict get $divider c_tap] 0.9e-12 0.01
    check::relative [dict get $divider supply] [expr {1.8 / 900e3}] 0.01
}

# An amplifier whose output falls as FB rises. The operating point still
# solves, since the servo's equilibrium exists, so its sign is what fails.
test blocks_inverted_amplifier {
    check::fails {standin_blocks {gm_amp -60e-6}} "*not positive*"
}

# ---------------------------------------------------------------------------
# Readings and comparison
# ---------------------------------------------------------------------------

test readings_known {
    set text "Circuit: x\nfull_vout = 1.2000000e+00\npsrr_100k_db        =  2.343512e+01\n"
    set values [modelbench::readings $text {full_vout psrr_100k_db}]
    check::equal [dict get $values full_vout] 1.2
    check::relative [dict get $values psrr_100k_db] 23.43512 1e-12
}

test readings_missing_or_garbled {
    set text "full_vout = 1.2\nfull_gate = 0.9\nfull_gate = 0.91\nfull_fb = nan\nzero_fb = 1.2.3\n"
    check::fails {modelbench::readings $text {psrr_100k_db}} "*missing*"
    check::fails {modelbench::readings $text {full_gate}} "*2 times*"
    check::fails {modelbench::readings $text {full_fb}} "*not a number*"
    check::fails {modelbench::readings $text {zero_fb}} "*not a number*"
    check::fails {modelbench::readings "" {full_vout}} "*missing*"
}

test faults_found {
    set text "Note: Transient op started\nNote: Transient op finished successfully\nWarning: source stepping failed\n"
    check::equal [modelbench::faults $text] {}
    foreach line {
        "Error: no such vector psrr_db"
        "doAnalyses: TRAN:  Timestep too small"
        "Error: measure  psrr_100k_db  (FIND) : out of interval"
        "Transient op failed"
    } {
        check::equal [llength [modelbench::faults "$text$line\n"]] 1
    }
}

test regulating_window {
    check::equal [modelbench::regulates 1.2] 1.2
    check::fails {modelbench::regulates 0.02} "*not regulated*"
    check::fails {modelbench::regulates 1.5} "*not regulated*"
    check::fails {modelbench::regulates abc}
}

test psrr_error_both_orders {
    check::relative [modelbench::psrr_error 23.07 23.43] 0.36 1e-9
    check::relative [modelbench::psrr_error 23.43 23.07] 0.36 1e-9
    check::equal [modelbench::psrr_error 20 20] 0.0
    check::fails {modelbench::psrr_error "" 23.4}
    check::fails {modelbench::psrr_error 23.4 NaN}
}

test missing_settings {
    set saved [array get ::env]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_ILOAD SIGNOFF_CLOAD} {
        unset -nocomplain ::env($name)
    }
    set ::env(SIGNOFF_DIR) $::scratch
    set result [catch {modelbench::run} message]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    if {!$result || ![string match "*is not set*" $message]} {
        error "a run without its settings gave \"$message\""
    }
}
