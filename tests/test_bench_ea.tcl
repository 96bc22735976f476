# ---------------------------------------------------------------------------
# test_bench_ea.tcl  gain and transconductance of a known amplifier
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_harness.tcl]

set ::base {
    gm   50u
    rout 10Meg
    cout 2p
}

proc run_ea {overrides {circuit {}} {conditions {}}} {
    benchrun::ahead ea $::base $overrides $circuit $conditions
}

proc db {ratio} {
    return [expr {20 * log10($ratio)}]
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test gain_transconductance_and_resistance {
    set figures [run_ea {}]
    check::near [benchrun::figure $figures dc_gain_db] [db 500] 1e-3
    check::near [benchrun::figure $figures gm_us] 50.0 1e-3
    check::near [benchrun::figure $figures rout_mohm] 10.0 1e-3
    check::near [benchrun::figure $figures dc_phase_deg] 0.0 0.1
}

test twice_the_transconductance {
    set figures [run_ea {gm 100u}]
    check::near [benchrun::figure $figures dc_gain_db] [db 1000] 1e-3
    check::near [benchrun::figure $figures gm_us] 100.0 1e-3
    check::near [benchrun::figure $figures rout_mohm] 10.0 1e-3
}

test twice_the_resistance {
    set figures [run_ea {rout 20Meg}]
    check::near [benchrun::figure $figures dc_gain_db] [db 1000] 1e-3
    check::near [benchrun::figure $figures gm_us] 50.0 1e-3
    check::near [benchrun::figure $figures rout_mohm] 20.0 1e-3
}

test unity_gain_frequency {
    # gm / (2 pi C), read between points 20 a decade apart
    set figures [run_ea {cout 4p}]
    check::near [benchrun::figure $figures unity_hz] [expr {50e-6 / (2 * acos(-1) * 4e-12)}] 3e4
}

test output_held_at_every_supply {
    # the loop leaves OUT short of VIN - 0.6 V by 1/(1 + A) of itself
    foreach vdd {1.62 1.80 1.98} {
        set figures [run_ea {} {} [list vdd $vdd]]
        check::near [benchrun::figure $figures vin_gate_v] \
            [expr {$vdd - ($vdd - 0.6) * 500.0 / 501.0}] 1e-5
        check::near [benchrun::figure $figures dc_gain_db] [db 500] 1e-3
    }
}

test bias_and_load_follow_the_schematics {
    set ea [file join $benchrun::root benches ea.sp]
    set bias [file join $benchrun::root cells ldo_bias.spice]
    foreach {replica original} {XVBP XMPA XVBN1 XMNB1 XVBN2 XMNB2 XVCN XMNC XVCP XMPP} {
        check::equal [benchrun::instance $ea $replica] [benchrun::instance $bias $original]
    }
    check::equal [benchrun::instance $ea XPASS] \
        [benchrun::instance [file join $benchrun::root cells ldo_pass.spice] XM1]
}

# ---------------------------------------------------------------------------
# Amplifiers that do not hold the output
# ---------------------------------------------------------------------------

test weak_amplifier_gives_no_figure {
    # a gain of 0.05 leaves OUT near VSS
    set figures [run_ea {rout 1k}]
    benchrun::absent $figures vin_gate_v dc_gain_db gm_us rout_mohm
    check::equal [string match "*not held*" $benchrun::log] 1
}

test inverted_amplifier_gives_no_figure {
    set circuit [benchrun::standin standin_ea.sp]
    regsub -line {^GM VSS OUT INP INN} $circuit "GM VSS OUT INN INP" circuit
    set figures [run_ea {} $circuit]
    benchrun::absent $figures dc_gain_db gm_us rout_mohm unity_hz
    check::equal [string match "*falls as INP rises*" $benchrun::log] 1
}

# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

test missing_amplifier_fails {
    set circuit [benchrun::standin standin_ea.sp]
    regsub {\.subckt ldo_ea.*\.ends ldo_ea} $circuit "" circuit
    check::fails {run_ea {} $circuit}
}

test garbled_value_fails {
    check::fails {run_ea {gm oops}}
}
