# ---------------------------------------------------------------------------
# ldo_bias.tcl  layout of the bias reference and start-up hold
# ---------------------------------------------------------------------------

set here     [file dirname [file normalize [info script]]]
set gds_file [file join $here .. build gds ldo_bias.gds]
file mkdir [file dirname $gds_file]
source [file join $here lib drawing.tcl]
source [file join $here lib rows.tcl]

# ---------------------------------------------------------------------------
# Metal2 lines
# ---------------------------------------------------------------------------

# Vertical metal2 lines, kept to refuse two nets that would touch
set verticals {}
proc vertical {net x y1 y2} {
    global verticals
    set low  [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    foreach line $verticals {
        lassign $line other x_other low_other high_other
        if {$other ne $net && abs($x - $x_other) < 0.41
                && $low < $high_other + 0.21 && $low_other < $high + 0.21} {
            error "metal2 of $net at x $x meets metal2 of $other at x $x_other"
        }
    }
    lappend verticals [list $net $x $low $high]
    rect m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}

# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------

# Regions of the device row, left to right. Each region is an n-well tied to
# its net (p) or the substrate (n), and its rail net is the one that its
# devices' rail strips rise to. A device is name, W, L, drain, gate and
# source, as in cells/ldo_bias.spice. A dummy ("-") has every terminal on
# the rail, so LVS drops it.
set regions {
    p VIN {
        -     10   1    VIN  VIN  VIN
        XMPB1 10   1    VBN  VBP  SRC
        XMPB2 10   1    VBN  VBP  SRC
        XMPA  10   1    VBP  VBP  VIN
        XMPB3 10   1    VBN  VBP  SRC
        XMPB4 10   1    VBN  VBP  SRC
        -     10   1    VIN  VIN  VIN
        XMRT  10   1    RS   VBP  VIN
        XMPC  4    1    VCN  VBP  VIN
        XMPP  1    2    VCP  VCP  VIN
        XMKU  0.5  20   KICK VSS  VIN
    }
    p RS {
        XMRI  10   1    RD   VREF RS
    }
    n VSS {
        -      1   4    VSS  VSS  VSS
        XMNA1  1   4    VBP  VBN  VSS
        XMNB1  1   4    VBN  VBN  VSS
        XMNB2  1   4    VBN  VBN  VSS
        XMNA2  1   4    VBP  VBN  VSS
        -      1   4    VSS  VSS  VSS
        XMKD  1    4    KICK VBN  VSS
        XMST  1    1    VBP  KICK VSS
        XMRS  1    4    RD   VBN  VSS
        XMNC  0.5  4    VCN  VCN  VSS
        XMIB  10   1    IBIAS IBIAS VSS
        XMNP  5    1    VCP  IBIAS VSS
        XMIQ  2.5  1    IQ   IBIAS VSS
        XMIS  0.5  16   IBS  VBN  VSS
        XMHI  1.5  0.5  HM   IBS  VSS
        XMHM  1.5  0.5  HN   OK   HM
        XMHN  1.5  0.5  HOLD RD   HN
        XMHY  1    0.5  HYST OKB  VSS
        XMON  0.5  0.5  OK   OKB  VSS
        XMKN  1    0.5  OKB  CMP  VSS
        XMCS  0.5  8    CMP  IBIAS VSS
        -      2   4    VSS  VSS  VSS
        XMCM1  2   4    CA   CA   VSS
        XMCN1  2   4    CMP  CA   VSS
        XMCN2  2   4    CMP  CA   VSS
        XMCM2  2   4    CA   CA   VSS
        -      2   4    VSS  VSS  VSS
    }
    p CT {
        -      4   2    CT   CT   CT
        XMCA1  4   2    CA   TAP  CT
        XMCB1  4   2    CMP  VREF CT
        XMCB2  4   2    CMP  VREF CT
        XMCA2  4   2    CA   TAP  CT
        -      4   2    CT   CT   CT
    }
    p VIN {
        XMCT  4    1    CT   VBP  VIN
        XMKP  0.5  10   OKB  VBP  VIN
        XMOP  1    0.5  OK   OKB  VIN
        XMHP  1    0.5  HOLD RD   VIN
        XMHQ  1    0.5  HOLD OK   VIN
        XMHR  1    0.5  HOLD IBS  VIN
        XMIP  2    2    IQ   IQ   VIN
        XMIR  2    2    IBS  IQ   VIN
    }
}

# Channel tracks, top to bottom, one net each. The nets of the resistors
# take the lowest tracks, so their risers stay below every other track.
# CMP, the weak comparator's output, takes the top track, and each net of
# the comparator and the hold logic lies beside tracks that end short of
# it. On neighbouring tracks CMP had 20 fF to CA, and the hold released
# 46 mV of VIN late on the 10 us ramp.
set tracks {
    CMP KICK VCN CA VCP OKB RS OK VBP VBN HOLD IBIAS VREF RD IQ IBS CT HN HM
    TAP SRC HYST VIN VSS
}

# ---------------------------------------------------------------------------
# Devices from the kit's generators
# ---------------------------------------------------------------------------

# VIN sense string, 15 units of 0.5 um by 250 um and a dummy at each end
set sense_units 17
set sense_cell  [magic::gencell_makecell sg13g2::rppd w 0.5 l 250 nx $sense_units m 1 \
    bar 0 guard 0 vias 0]
# gm-setting resistor XRS
set core_cell   [magic::gencell_makecell sg13g2::rppd w 1 l 100 nx 1 m 1 \
    bar 0 guard 0 vias 0]
# hysteresis resistor XRVH
set hyst_cell   [magic::gencell_makecell sg13g2::rppd w 0.5 l 48 nx 1 m 1 \
    bar 0 guard 0 vias 0]

cellname create ldo_bias
load ldo_bias

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Device row, from the bottom of its strips at y = 0 to the rails
set rail_bottom   10.4
set rail_top      11.0
set well_bottom   -0.9
set well_top      11.3
set ring_top      12.6

# Spacings along the row: active to active, well edge to the first active,
# and well to well or to N+
set device_gap    0.7
set well_margin   1.2
set well_gap      2.0
set nplus_gap     0.6

# Channel
set track_top     -1.5
set track_pitch   0.6

# Resistors, rotated so that their length runs along x
set unit_pitch    0.98
set resistor_y    -16.8
set sense_y       [expr {$resistor_y - 1.6 - 8 * $unit_pitch}]


# Metal2 down to a net's track, with its via2 there
set pins [dict create]
proc drop {net x top} {
    global pins
    set y [track_y $net]
    vertical $net $x [expr {$y - 0.15}] $top
    via via2 $x $y
    dict lappend pins $net $x
}

# Metal2 up from below to a net's track
proc rise {net x bottom} {
    global pins
    set y [track_y $net]
    vertical $net $x $bottom [expr {$y + 0.15}]
    via via2 $x $y
    dict lappend pins $net $x
}

# ---------------------------------------------------------------------------
# Device row
# ---------------------------------------------------------------------------

set cursor 0.0
set region_edges {}
foreach {type rail devices} $regions {
    if {[llength $region_edges]} {
        set cursor [expr {$cursor + ($type eq "p" ? $well_gap : $nplus_gap) + $well_margin}]
    } else {
        set cursor $well_margin
    }
    set region_left [expr {$cursor - $well_margin}]
    set rail_y [expr {$type eq "p" ? ($rail_bottom + $rail_top) / 2.0 : $ring_top - 0.3}]

    # Rail down to its track, left of the first device
    set rail_x [expr {$cursor - 0.6}]
    via via1 $rail_x $rail_y
    drop $rail $rail_x [expr {$rail_y + 0.15}]

    foreach {name w l drain gate source} $devices {
        set half [expr {$l / 2.0}]
        set x [expr {$cursor + $half + 0.34}]
        set cursor [expr {$x + $half + 0.34 + $device_gap}]

        # Gate contact at the bottom only, towards the channel, so that the
        # strips are free to rise to the rail. The generator centres the cell
        # 0.095 um above the channel's middle.
        set model [expr {$type eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
        set origin_y [expr {$w / 2.0 - 0.165}]
        place [finger_cell $model $w $l bottom] $x $origin_y
        set strip_top [expr {$w - 0.14}]
        set rail_bottom_here [expr {$type eq "p" ? $rail_bottom : $ring_top - 0.6}]

        # Strips: drain on the left, source on the right
        foreach {net strip} [list $drain [expr {$x - $half - 0.19}] \
                $source [expr {$x + $half + 0.19}]] {
            if {$net eq $rail} {
                rect m1 [expr {$strip - 0.13}] $strip_top [expr {$strip + 0.13}] $rail_bottom_here
            } else {
                via via1 $strip 0.17
                drop $net $strip 0.32
            }
        }

        # Gate, its contact pad stretched down to take a via, or shorted to
        # both strips on a dummy
        if {$name eq "-"} {
            rect m1 [expr {$x - $half - 0.32}] -0.37 [expr {$x + $half + 0.32}] 0.1
        } else {
            rect m1 [expr {$x - 0.205}] -0.715 [expr {$x + 0.205}] -0.265
            via via1 $x -0.565
            drop $gate $x -0.415
        }
    }

    # Well with its tie rail, or nothing for the substrate, whose rail is
    # the ring's top side
    set region_right [expr {$cursor - $device_gap + ($type eq "p" ? $well_margin : 0)}]
    if {$type eq "p"} {
        rect nwell $region_left $well_bottom $region_right $well_top
        tie nsc nsd [expr {$region_left + 0.4}] $rail_bottom [expr {$region_right - 0.4}] $rail_top
    }
    lappend region_edges $region_left $region_right
    set cursor $region_right
}
set row_right $cursor

# ---------------------------------------------------------------------------
# Resistors
# ---------------------------------------------------------------------------

# The sense string sits centred under the row
set centre_x   [expr {$row_right / 2.0}]
set sense_half 125.0
set left_end   [expr {$centre_x - $sense_half}]
set right_end  [expr {$centre_x + $sense_half}]
place $sense_cell $centre_x $sense_y 90

# Row r of the string, 0 at the top, lies at y unit_y r. Row 0 and row 16
# are the dummies, and unit k of the schematic (XRVk) is row 16 - k.
proc unit_y {row} {
    global sense_y unit_pitch sense_units
    return [expr {$sense_y + (($sense_units - 1) / 2.0 - $row) * $unit_pitch}]
}

# Strap over the heads at one end, from row first to row last
proc strap {side first last {reach 0}} {
    global left_end right_end
    set top    [expr {[unit_y $first] + 0.23}]
    set bottom [expr {[unit_y $last] - 0.23}]
    if {$side eq "right"} {
        rect m1 [expr {$right_end + 0.04}] $bottom [expr {$right_end + 0.52 + $reach}] $top
    } else {
        rect m1 [expr {$left_end - 0.52 - $reach}] $bottom [expr {$left_end - 0.04}] $top
    }
}

# Node k joins units k and k + 1 at the right end for odd k and at the left
# end for even k, so the string runs from VIN at the bottom left up to HYST
# at the top right. TAP is node 11, 4/15 of VIN.
set tap_node  11
set tap_reach 0.9
for {set k 1} {$k <= 14} {incr k} {
    set side  [expr {$k % 2 ? "right" : "left"}]
    set reach [expr {$k == $tap_node ? $tap_reach : 0}]
    strap $side [expr {15 - $k}] [expr {16 - $k}] $reach
}
# Ends of the string, VIN and HYST
strap left 15 15
strap right 1 1

# gm-setting resistor from VIN above the left end, hysteresis resistor to
# HYST above the right end
place $core_cell [expr {$left_end + 50.0}] $resistor_y 90
place $hyst_cell [expr {$right_end - 24.0}] $resistor_y 90
proc head {x y half_height} {
    rect m1 [expr {$x - 0.24}] [expr {$y - $half_height}] [expr {$x + 0.24}] [expr {$y + $half_height}]
    via via1 $x $y
}
set left_head  [expr {$left_end - 0.28}]
set right_head [expr {$right_end + 0.28}]
head $left_head $resistor_y 0.48
head [expr {$left_end + 100.28}] $resistor_y 0.48
head [expr {$right_end - 48.28}] $resistor_y 0.23
head $right_head $resistor_y 0.23

# Risers to the channel. VIN joins XRS and unit 1, and HYST joins unit 15,
# XRVH and XMHY's drain.
via via1 $left_head [unit_y 15]
rise VIN $left_head [expr {[unit_y 15] - 0.15}]
rise SRC [expr {$left_end + 100.28}] [expr {$resistor_y - 0.15}]
rise VSS [expr {$right_end - 48.28}] [expr {$resistor_y - 0.15}]
via via1 $right_head [unit_y 1]
rise HYST $right_head [expr {[unit_y 1] - 0.15}]
set tap_x [expr {$right_end + 0.52 + $tap_reach - 0.24}]
set tap_y [expr {([unit_y [expr {15 - $tap_node}]] + [unit_y [expr {16 - $tap_node}]]) / 2.0}]
via via1 $tap_x $tap_y
rise TAP $tap_x [expr {$tap_y - 0.15}]

# ---------------------------------------------------------------------------
# Substrate ring
# ---------------------------------------------------------------------------

set ring_left   [expr {min(0.0, $left_end - 1.5) - 1.6}]
set ring_right  [expr {max($row_right, $right_end + 1.9) + 1.6}]
set ring_bottom [expr {[unit_y 16] - 2.0}]

tie psc psd $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.6}]
tie psc psd $ring_left [expr {$ring_top - 0.6}] $ring_right $ring_top
tie psc psd $ring_left $ring_bottom [expr {$ring_left + 0.6}] $ring_top
tie psc psd [expr {$ring_right - 0.6}] $ring_bottom $ring_right $ring_top

# Dummy units, both heads to the ring
foreach row {0 16} {
    set y [unit_y $row]
    rect m1 [expr {$ring_left + 0.3}] [expr {$y - 0.23}] [expr {$left_end - 0.04}] [expr {$y + 0.23}]
    rect m1 [expr {$right_end + 0.04}] [expr {$y - 0.23}] [expr {$ring_right - 0.3}] [expr {$y + 0.23}]
}

# ---------------------------------------------------------------------------
# Channel tracks
# ---------------------------------------------------------------------------

channel_tracks

# ---------------------------------------------------------------------------
# Ports, in the schematic's order
# ---------------------------------------------------------------------------

lassign $region_edges vin_left
port_label VIN  m1 [expr {$vin_left + 1.0}] [expr {($rail_bottom + $rail_top) / 2.0}] 1
port_label VSS  m1 [expr {$ring_left + 0.3}] [expr {$ring_bottom + 0.3}] 2
set index 3
foreach net {IBIAS VREF VBP VBN VCN VCP HOLD} {
    port_label $net m3 [lindex [dict get $pins $net] 0] [track_y $net] $index
    incr index
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
gds write $gds_file
quit -noprompt
