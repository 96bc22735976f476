# ---------------------------------------------------------------------------
# trim.tcl  trim code from the untrimmed output
# ---------------------------------------------------------------------------

namespace eval ::trim {
    variable target  1.200
    variable step    0.008
    variable lowest  -8
    variable highest 7
}

# ---------------------------------------------------------------------------
# Code from VOUT0
# ---------------------------------------------------------------------------

# VOUT0 is measured at code 0000, 27 C, 1.80 V and 1 mA. Each step scales the
# tap ratio, so the code follows 1.44 / VOUT0 and not a fixed 8 mV divisor.
proc ::trim::code {vout0} {
    variable target
    variable step
    variable lowest
    variable highest

    if {![string is double -strict $vout0] || !($vout0 > 0)} {
        error "trim: VOUT0 must be a positive voltage, not \"$vout0\""
    }

    set code [expr {round(($target * $target / $vout0 - $target) / $step)}]

    # Reject rather than clamp, because the 4-bit two's complement code would wrap
    if {$code < $lowest || $code > $highest} {
        error "trim: reject, VOUT0 = $vout0 V needs code $code, outside $lowest..$highest"
    }
    return $code
}

# ---------------------------------------------------------------------------
# Pins and ideal output
# ---------------------------------------------------------------------------

proc ::trim::check {code} {
    variable lowest
    variable highest

    if {![string is integer -strict $code] || $code < $lowest || $code > $highest} {
        error "trim: code must be an integer in $lowest..$highest, not \"$code\""
    }
}

# TRIM3..TRIM0
proc ::trim::bits {code} {
    check $code
    set word [expr {$code & 0xF}]
    set bits {}
    foreach position {3 2 1 0} {
        lappend bits [expr {($word >> $position) & 1}]
    }
    return $bits
}

proc ::trim::vout {code} {
    variable target
    variable step

    check $code
    return [expr {$target + $step * $code}]
}
