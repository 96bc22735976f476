# ---------------------------------------------------------------------------
# test_bench_regulation.tcl  regulation figures on a known operating point
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_harness.tcl]

# ---- known operating point --------------------------------------------------

# CPOLE with 1 MOhm puts the amplifier pole at 100 Hz
set ::base {
    vout   1.2
    vsg    0.65
    share  0.5
    gain   800
    cpole  1.591549e-9
    vsd_a  0.250
    vsd_b  0.310
}

proc run_regulation {overrides {conditions {}} {circuit {}}} {
    benchrun::case regulation $::base $overrides $conditions $circuit
}

proc margin_mv {vsd temp} {
    expr {($vsd - 4 * 8.617333e-5 * ($temp + 273.15)) * 1e3}
}

proc gain_db {gain cpole frequency} {
    set wrc [expr {2 * acos(-1) * $frequency * 1e6 * $cpole}]
    expr {20 * log10($gain) - 10 * log10(1 + $wrc * $wrc)}
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test operating_point_known {
    set figures [run_regulation {}]
    check::near [benchrun::figure $figures vout_v] 1.2 1e-9
    check::near [benchrun::figure $figures vin_gate_v] 0.65 1e-9
    check::near [benchrun::figure $figures load_margin_mv] [margin_mv 0.250 27] 0.01
    check::near [benchrun::figure $figures load_margin_mv] 146.54 0.01
}

test margin_takes_smaller_either_order {
    set figures [run_regulation {vsd_a 0.310 vsd_b 0.250}]
    check::near [benchrun::figure $figures load_margin_mv] 146.54 0.01
    set figures [run_regulation {vsd_a 0.420 vsd_b 0.380}]
    check::near [benchrun::figure $figures load_margin_mv] [margin_mv 0.380 27] 0.01
}

test margin_follows_temperature {
    # 4 kT/q is 80.37 mV at -40 C and 137.24 mV at 125 C
    set figures [run_regulation {} {temp -40}]
    check::near [benchrun::figure $figures load_margin_mv] [margin_mv 0.250 -40] 0.01
    check::near [benchrun::figure $figures load_margin_mv] 169.63 0.01
    set figures [run_regulation {} {temp 125}]
    check::near [benchrun::figure $figures load_margin_mv] 112.76 0.01
}

test amplifier_gain_known {
    set figures [run_regulation {}]
    check::near [benchrun::figure $figures ea_gain_db] [gain_db 800 1.591549e-9 10] 0.01
    check::near [benchrun::figure $figures ea_gain_db] 58.019 0.01

    # a pole at 10 Hz takes 3 dB off, and FB moving with VREF must not matter
    set figures [run_regulation {gain 2500 cpole 15.91549e-9 share 0.9}]
    check::near [benchrun::figure $figures ea_gain_db] [gain_db 2500 15.91549e-9 10] 0.01
    check::near [benchrun::figure $figures ea_gain_db] 64.949 0.01
}

# ---------------------------------------------------------------------------
# No regulation
# ---------------------------------------------------------------------------

test low_output_gives_no_figures {
    set figures [run_regulation {vout 0.8}]
    benchrun::absent $figures vout_v vin_gate_v load_margin_mv ea_gain_db
    check::equal [string match "*does not regulate*" $benchrun::log] 1
}

test high_output_gives_no_figures {
    set figures [run_regulation {vout 1.45}]
    benchrun::absent $figures vout_v vin_gate_v load_margin_mv ea_gain_db
}

test gate_at_rail_gives_no_figures {
    set figures [run_regulation {vsg 0.05}]
    benchrun::absent $figures vout_v vin_gate_v load_margin_mv ea_gain_db
}

# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

test missing_load_device_fails {
    set circuit [benchrun::standin standin_regulation.sp]
    regsub -line {^VPB.*$} $circuit "" circuit
    regsub -line {^RPB.*$} $circuit "" circuit
    check::fails [list run_regulation {} {} $circuit]
}

test missing_gate_fails {
    set circuit [benchrun::standin standin_regulation.sp]
    regsub -line {^RPOLE.*$} $circuit "RPOLE GA GOUT 1Meg" circuit
    regsub -line {^CPOLE.*$} $circuit "CPOLE GOUT GX {cpole}" circuit
    check::fails [list run_regulation {} {} $circuit]
}

test garbled_value_fails {
    check::fails {run_regulation {gain oops}}
}

# ngspice takes text after a number as its unit, so 0.3.1 reads as 0.3 and
# the run passes. This case is kept as a known miss.
test trailing_text_value_fails {
    check::fails {run_regulation {vsd_b 0.3.1}}
}
