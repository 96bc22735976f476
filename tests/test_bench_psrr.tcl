# ---------------------------------------------------------------------------
# test_bench_psrr.tcl  supply rejection through a known divider
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_harness.tcl]

# 1/200 at DC, a zero at 10 kHz and a pole near 2 MHz. VOUT sits at 1.2 V.
set ::base {
    rup     199k
    rdn     1k
    cup     80p
    offset  1.191
}

proc run_psrr {overrides {circuit {}}} {
    benchrun::case psrr $::base $overrides {} $circuit
}

# -20 log10 |RDN (1 + sT) / (RDN (1 + sT) + RUP)|, T = RUP CUP
proc rejection_db {rup rdn cup frequency} {
    set wt [expr {2 * acos(-1) * $frequency * $rup * $cup}]
    set top [expr {$rdn * hypot(1, $wt)}]
    set bottom [expr {hypot($rdn + $rup, $rdn * $wt)}]
    expr {-20 * log10($top / $bottom)}
}

proc check_rejection {figures rup rdn cup} {
    foreach {name frequency} {psrr_dc_db 10 psrr_100k_db 100e3 psrr_1meg_db 1e6} {
        check::near [benchrun::figure $figures $name] [rejection_db $rup $rdn $cup $frequency] 0.01
    }
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test rejection_known {
    set figures [run_psrr {}]
    check_rejection $figures 199e3 1e3 80e-12
    check::near [benchrun::figure $figures psrr_dc_db] 46.02 0.01
    check::near [benchrun::figure $figures psrr_100k_db] 25.99 0.01
}

test rejection_follows_zero {
    # zero moved to 100 kHz, so the 100 kHz figure rises by about 6 dB
    set figures [run_psrr {cup 8p}]
    check_rejection $figures 199e3 1e3 8e-12
    check::near [benchrun::figure $figures psrr_100k_db] 43.01 0.02
}

# ---------------------------------------------------------------------------
# No regulation
# ---------------------------------------------------------------------------

# An output near 0.3 V does not regulate, so the bench prints no rejection
# figure and the rows fail.
test low_output_gives_no_figures {
    set figures [run_psrr {offset 0.3}]
    benchrun::absent $figures psrr_dc_db psrr_100k_db psrr_1meg_db
}

# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

# With VOUT undriven the bench either stops at its operating-point check or
# errors, and in both cases no figure is printed, so the rows fail.
test undriven_output_gives_no_figures {
    set circuit [benchrun::standin standin_psrr.sp]
    regsub -line {^EOUT.*$} $circuit "" circuit
    if {![catch {run_psrr {} $circuit} figures]} {
        benchrun::absent $figures psrr_dc_db psrr_100k_db psrr_1meg_db
    }
}

test garbled_value_fails {
    check::fails {run_psrr {cup oops}}
}
