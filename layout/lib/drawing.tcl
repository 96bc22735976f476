# ---------------------------------------------------------------------------
# drawing.tcl  shapes, labels and device cells for every layout
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Shapes
# ---------------------------------------------------------------------------

# Coordinates are in um, snapped to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Rectangle from any two opposite corners
proc area {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One 0.19 um cut in a 0.2 um square. The caller draws both metals.
proc via {layer x y} {
    square $layer $x $y 0.2
}

# Tie line of 0.16 um contacts in 0.3 um of implant under 0.6 um of metal1,
# along the longer side of the box
proc tie {contact diffusion x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect $diffusion [expr {$x1 + 0.1}] [expr {$middle - 0.15}] [expr {$x2 - 0.1}] [expr {$middle + 0.15}]
        rect $contact [expr {$x1 + 0.17}] [expr {$middle - 0.08}] [expr {$x2 - 0.17}] [expr {$middle + 0.08}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect $diffusion [expr {$middle - 0.15}] [expr {$y1 + 0.1}] [expr {$middle + 0.15}] [expr {$y2 - 0.1}]
        rect $contact [expr {$middle - 0.08}] [expr {$y1 + 0.17}] [expr {$middle + 0.08}] [expr {$y2 - 0.17}]
    }
}

# Horizontal tie line centred on y
proc tie_line {contact diffusion x1 x2 y} {
    tie $contact $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------

proc name_label {name layer x y} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um \
        [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name c $layer
}

proc port_label {name layer x y index} {
    name_label $name $layer $x $y
    select area label
    port make $index
    select clear
}

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [snap $x]um [snap $y]um
}

# One MOS finger with its gate contact at one end only (side bottom or
# top), leaving the other end clear for wiring. The generator centres the
# finger on its extent, so its strips and channel sit 0.095 um off the
# origin, away from the contact.
set finger_cells [dict create]
proc finger_cell {model width length side} {
    global finger_cells
    set key [list $model $width $length $side]
    if {![dict exists $finger_cells $key]} {
        set ends [expr {$side eq "bottom" ? {topc 0 botc 1} : {topc 1 botc 0}}]
        dict set finger_cells $key [magic::gencell_makecell sg13g2::$model \
            w $width l $length {*}$ends nf 1 m 1 guard 0 \
            viasrc 0 viadrn 0 viagate 0]
    }
    return [dict get $finger_cells $key]
}

# One straight poly resistor without heads, ring or ports
proc resistor_cell {model width length} {
    return [magic::gencell_makecell sg13g2::$model w $width l $length \
        m 1 nx 1 bar 0 guard 0 vias 0 doports 0]
}
