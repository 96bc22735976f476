# ---------------------------------------------------------------------------
# test_trim.tcl  trim code, pins and ideal output
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts trim.tcl]

# Search every code for the trimmed output nearest 1.20 V, where code k
# scales VOUT0 by (1.200 + 0.008 k) / 1.200. This is independent of the
# closed form in trim::code.
proc nearest {vout0} {
    set best  {}
    set error Inf
    for {set code -200} {$code <= 200} {incr code} {
        set trimmed [expr {$vout0 * (1.200 + 0.008 * $code) / 1.200}]
        if {abs($trimmed - 1.200) < $error} {
            set error [expr {abs($trimmed - 1.200)}]
            set best  $code
        }
    }
    if {$best < -8 || $best > 7} {
        return reject
    }
    return $best
}

# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

# VOUT0 (V)   code
set cases {
    1.139     reject
    1.144     7
    1.200     0
    1.260     -7
    1.264     -8
    1.272     -8
    1.273     reject
    0.600     reject
    2.400     reject
}

test known_codes {
    foreach {vout0 expected} $::cases {
        check::equal [nearest $vout0] $expected
        if {$expected eq "reject"} {
            check::fails [list trim::code $vout0] "*reject*"
        } else {
            check::equal [trim::code $vout0] $expected
        }
    }
}

test every_code_reached {
    for {set code -8} {$code <= 7} {incr code} {
        set vout0 [expr {1.44 / (1.200 + 0.008 * $code)}]
        check::equal [trim::code $vout0] $code
    }
}

test garbled_vout0 {
    foreach vout0 {"" abc -1.2 0 0.0 NaN 1.2V} {
        check::fails [list trim::code $vout0]
    }
}

# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

test known_bits {
    check::equal [trim::bits -8] {1 0 0 0}
    check::equal [trim::bits 7]  {0 1 1 1}
    check::equal [trim::bits -1] {1 1 1 1}
    check::equal [trim::bits 0]  {0 0 0 0}
}

test bits_read_back {
    for {set code -8} {$code <= 7} {incr code} {
        lassign [trim::bits $code] b3 b2 b1 b0
        check::equal [expr {-8 * $b3 + 4 * $b2 + 2 * $b1 + $b0}] $code
    }
}

test bits_out_of_range {
    foreach code {8 -9 1.5 "" x} {
        check::fails [list trim::bits $code]
    }
}

# ---------------------------------------------------------------------------
# Ideal output
# ---------------------------------------------------------------------------

test ideal_vout {
    check::near [trim::vout 0]  1.200 1e-12
    check::near [trim::vout 7]  1.256 1e-12
    check::near [trim::vout -8] 1.136 1e-12
    check::fails {trim::vout 8}
}
