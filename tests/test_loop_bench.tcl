# ---------------------------------------------------------------------------
# test_loop_bench.tcl  Tian probe math of the loop bench
# ---------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here bench_harness.tcl]
set ::bench [file join $here .. benches loop.sp]
set ::known [file join $here cases loop_known.sp]

# ---- complex arithmetic -----------------------------------------------------

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc cpar {a b} {
    lassign $a ar ai
    lassign $b br bi
    cdiv [cmul $a $b] [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

# ---- loop gain of the known circuit -----------------------------------------

# The divider's lower leg carries the amplifier's input resistance, and the
# output node carries the whole divider.
proc loop_gain {values frequency} {
    dict with values {}
    set w     [expr {2 * acos(-1) * $frequency}]
    set z1    [cpar [list $r1 0] [list 0 [expr {-1.0 / ($w * $c1)}]]]
    set lower [expr {$rb * $rin / ($rb + $rin)}]
    set z2    [cpar [cpar [list $r2 0] [list 0 [expr {-1.0 / ($w * $c2)}]]] [list [expr {$ra + $lower}] 0]]
    set z3    [cpar [list $r3 0] [list 0 [expr {-1.0 / ($w * $c3)}]]]
    set t     [cmul [cmul [list $gm1 0] $z1] [cmul [list $gm2 0] $z2]]
    set t     [cmul $t [cmul [list $gm3 0] $z3]]
    cmul $t [list [expr {$lower / ($ra + $lower)}] 0]
}

proc magnitude {z} {
    expr {hypot([lindex $z 0], [lindex $z 1])}
}

# Crossover by bisection on a log scale, then the margin from the phase there
proc expected {values} {
    set low 1.0
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[magnitude [loop_gain $values $middle]] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [loop_gain $values $low] re im
    set phase [expr {atan2($im, $re) * 180 / acos(-1)}]
    set crossover $low

    # -180 degrees, where the imaginary part changes sign with a negative real part
    set low  $crossover
    set high 1e10
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        lassign [loop_gain $values $middle] re im
        if {$im < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set margin_db [expr {-20 * log10([magnitude [loop_gain $values $low]])}]

    # peak of |1/(1+T)| on the bench's own grid, 40 points a decade
    set peak_db -1e9
    set peak_hz 0
    for {set i 0} {$i <= 320} {incr i} {
        set frequency [expr {10.0 * pow(10, $i / 40.0)}]
        lassign [loop_gain $values $frequency] re im
        set db [expr {-20 * log10(hypot(1 + $re, $im))}]
        if {$db > $peak_db} {
            set peak_db $db
            set peak_hz $frequency
        }
    }
    list $crossover [expr {180 + $phase}] $margin_db $peak_db $peak_hz
}

# ---- deck from the bench's own control block --------------------------------

proc control_block {} {
    set file [open $::bench]
    set text [read $file]
    close $file
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text -> block]} {
        error "no .control block in $::bench"
    }
    return $block
}

proc run_deck {values {circuit {}}} {
    if {$circuit eq ""} {
        set file [open $::known]
        set circuit [read $file]
        close $file
    }
    foreach {name value} $values {
        set circuit [string map [list "{$name}" $value] $circuit]
    }
    set parsed [benchrun::parse [benchrun::execute loop_bench "$circuit\n[control_block]\n.end"]]
    set figures {}
    foreach name {crossover_hz phase_margin_deg gain_margin_db sens_peak_db sens_peak_hz} {
        dict set figures $name [benchrun::figure $parsed $name]
    }
    return $figures
}

# ---- cases ------------------------------------------------------------------

# Poles at 1.6 kHz, about 0.5 MHz and 8 MHz, DC loop gain near 36 dB
set ::base {rin 200k gm1 20u r1 1Meg c1 100p gm3 1m r3 1k c3 20p gm2 10m r2 10k c2 40p ra 20k rb 10k}

proc values {overrides} {
    set values {}
    foreach {name value} [dict merge $::base $overrides] {
        dict set values $name $value
    }
    return $values
}

proc numeric {values} {
    set numbers {}
    foreach {name value} $values {
        set scale 1.0
        if {[regexp {^([0-9.]+)(Meg|k|m|u|n|p)?$} $value -> mantissa suffix]} {
            set scale [dict get {"" 1.0 Meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12} $suffix]
            set value $mantissa
        }
        dict set numbers $name [expr {$value * $scale}]
    }
    return $numbers
}

proc compare {overrides} {
    set values [values $overrides]
    lassign [expected [numeric $values]] crossover margin gain_margin peak_db peak_hz
    set figures [run_deck $values]
    check::near [dict get $figures phase_margin_deg] $margin 0.5
    check::near [dict get $figures gain_margin_db] $gain_margin 0.3
    check::near [dict get $figures sens_peak_db] $peak_db 0.1
    check::near [expr {[dict get $figures sens_peak_hz] / $peak_hz}] 1.0 0.06
    check::near [expr {[dict get $figures crossover_hz] / $crossover}] 1.0 0.02
    return $margin
}

test known_margin_moderate {
    set margin [compare {}]
    check::near $margin 41 2
}

test known_margin_low {
    set margin [compare {gm1 80u}]
    check::near $margin 15 2
}

test known_margin_high {
    set margin [compare {c2 2p}]
    check::near $margin 80.6 2
}

test sensitivity_peak_follows_margin {
    # a 15 degree loop peaks near 1/(2 sin 7.5 deg), 11.7 dB, an 80 degree one near 1 dB
    set low  [run_deck [values {gm1 80u}]]
    set high [run_deck [values {c2 2p}]]
    check::near [dict get $low sens_peak_db] 11.7 1.5
    if {!([dict get $high sens_peak_db] < 2.0)} {
        error "peak [dict get $high sens_peak_db] dB at 80 degrees of margin"
    }
}

test margins_differ {
    # a bench that prints a constant would pass each case alone
    set high [dict get [run_deck [values {c2 2p}]] phase_margin_deg]
    set low  [dict get [run_deck [values {gm1 80u}]] phase_margin_deg]
    if {!($high > $low + 20)} {
        error "margins $high and $low do not follow the second pole"
    }
}

test input_load_counts {
    # voltage injection alone would read this loop wrongly, since RIN loads FB
    set light [dict get [run_deck [values {rin 10Meg}]] crossover_hz]
    set heavy [dict get [run_deck [values {rin 5k}]] crossover_hz]
    if {!($heavy < 0.8 * $light)} {
        error "crossover $heavy with a heavy input load against $light"
    }
}

test missing_probe_fails {
    set file [open $::known]
    set circuit [read $file]
    close $file
    regsub -line {^IPROBE.*$} $circuit "" circuit
    check::fails [list run_deck [values {}] $circuit]
}

test garbled_value_fails {
    check::fails [list run_deck [values {gm1 oops}]]
}
