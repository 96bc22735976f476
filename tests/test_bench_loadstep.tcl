# ---------------------------------------------------------------------------
# test_bench_loadstep.tcl  load-step figures on a known output
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_harness.tcl]

# ---- known waveform ---------------------------------------------------------

# VOUT leaves LIGHT at 20 us, reaches LOW at 21 us and climbs linearly to
# HEAVY by RISE_END, then leaves HEAVY at 40 us for HIGH at 41 us and falls
# linearly back to LIGHT by FALL_END.
set ::base {
    light     1.200
    low       1.050
    rise_end  26u
    heavy     1.194
    high      1.290
    fall_end  43u
    pulldown  37.5u
}

proc run_step {overrides {circuit {}}} {
    benchrun::case loadstep $::base $overrides {} $circuit
}

proc micro {value} {
    if {[regexp {^(.*)u$} $value -> mantissa]} {
        return $mantissa
    }
    return [expr {$value * 1e6}]
}

# Time from the edge to the last moment outside 12 mV of the final level, on
# a linear return from PEAK (reached 1 us after the edge) to FINAL
proc band_entry {peak final end_us edge_us} {
    set excursion [expr {abs($peak - $final)}]
    expr {1.0 + ($end_us - $edge_us - 1.0) * ($excursion - 0.012) / $excursion}
}

proc expected {overrides} {
    dict with ::base {}
    dict with overrides {}
    set rise [band_entry $low $heavy [micro $rise_end] 20]
    set fall [band_entry $high $light [micro $fall_end] 40]
    dict create \
        undershoot_mv  [expr {($light - $low) * 1e3}] \
        overshoot_mv   [expr {($high - $light) * 1e3}] \
        settle_rise_us $rise \
        settle_fall_us $fall \
        settling_us    [expr {max($rise, $fall)}]
}

# The bench takes the last sample outside the band, which lies up to one
# 10 ns step before the crossing.
proc compare {overrides} {
    set figures [run_step $overrides]
    dict for {name value} [expected $overrides] {
        if {[string match *_us $name]} {
            check::near [benchrun::figure $figures $name] [expr {$value - 0.005}] 0.008
        } else {
            check::near [benchrun::figure $figures $name] $value 0.01
        }
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test rise_settles_later {
    set figures [compare {}]
    check::near [benchrun::figure $figures settling_us] 5.583 0.01
    check::near [benchrun::figure $figures settle_fall_us] 2.733 0.01
}

test fall_settles_later {
    set figures [compare {rise_end 23u fall_end 48u}]
    check::near [benchrun::figure $figures settle_rise_us] 2.833 0.01
    check::near [benchrun::figure $figures settling_us] 7.067 0.01
}

test deeper_dip_larger_undershoot {
    set figures [compare {low 0.950 high 1.350}]
    check::near [benchrun::figure $figures undershoot_mv] 250 0.01
    check::near [benchrun::figure $figures overshoot_mv] 150 0.01
}

test release_peak_known {
    set figures [run_step {}]
    check::near [benchrun::figure $figures vout_release_peak_v] 1.290 1e-6
    set figures [run_step {high 1.350}]
    check::near [benchrun::figure $figures vout_release_peak_v] 1.350 1e-6
}

test quiet_output_settles_at_once {
    # no excursion leaves the band, so both edges give a negative time
    set figures [run_step {low 1.188 high 1.206}]
    check::equal [benchrun::figure $figures settling_us] 0
}

test gate_pulldown_known {
    set figures [run_step {}]
    check::near [benchrun::figure $figures gate_pulldown_ua] 37.5 1e-6
    set figures [run_step {pulldown 12u}]
    check::near [benchrun::figure $figures gate_pulldown_ua] 12 1e-6
}

# ---------------------------------------------------------------------------
# No regulation before the step
# ---------------------------------------------------------------------------

test low_output_gives_no_step_figures {
    set figures [run_step {light 0.900 low 0.800 heavy 0.890 high 0.950}]
    benchrun::absent $figures undershoot_mv overshoot_mv settling_us \
        settle_rise_us settle_fall_us vout_release_peak_v
    check::near [benchrun::figure $figures gate_pulldown_ua] 37.5 1e-6
}

test high_output_gives_no_step_figures {
    set figures [run_step {light 1.450 low 1.300 heavy 1.440 high 1.500}]
    benchrun::absent $figures undershoot_mv overshoot_mv settling_us \
        settle_rise_us settle_fall_us vout_release_peak_v
}

# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

test missing_side_copy_fails {
    set circuit [benchrun::standin standin_loadstep.sp]
    regsub {(?s)\.subckt ldo_ea .*?\.ends ldo_ea\n} $circuit "" circuit
    check::fails [list run_step {} $circuit]
}

test undriven_output_gives_no_step_figures {
    set circuit [benchrun::standin standin_loadstep.sp]
    regsub -line {^VDRIVE.*\n\+.*$} $circuit "" circuit
    set figures [run_step {} $circuit]
    check::equal [benchrun::figure $figures vout_light_v] 0
    benchrun::absent $figures undershoot_mv settling_us
}

test garbled_value_fails {
    check::fails {run_step {low oops}}
    check::fails {run_step {pulldown 1u2u}}
}
