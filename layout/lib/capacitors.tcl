# ---------------------------------------------------------------------------
# capacitors.tcl  shared drawing for the MIM compensation blocks
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] drawing.tcl]

# ---------------------------------------------------------------------------
# Sizes from the schematic
# ---------------------------------------------------------------------------

# Instances of one kit device in a cell's schematic, as a list of
# {name nets parameters}, where parameters is a dict of values in um. Sizes
# are read here, so that the drawing follows the schematic.
proc schematic_devices {path device} {
    set file [open $path]
    set text [read $file]
    close $file

    set devices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set index [lsearch -exact $words $device]
        if {![string match {[Xx]*} [lindex $words 0]] || $index < 2} continue
        set parameters [dict create]
        foreach word [lrange $words [expr {$index + 1}] end] {
            if {![regexp {^([a-z]+)=([0-9.]+)(u?)$} $word -> key number scale]} {
                error "$path: cannot read \"$word\" of [lindex $words 0]"
            }
            if {$key eq "m"} {
                error "$path: [lindex $words 0] has m=, repeat the instance instead"
            }
            dict set parameters $key $number
        }
        lappend devices [list [lindex $words 0] [lrange $words 1 [expr {$index - 1}]] $parameters]
    }
    if {![llength $devices]} {
        error "$path holds no $device"
    }
    return $devices
}

# The one size shared by every unit, or an error
proc common_size {devices keys} {
    set size {}
    foreach device $devices {
        set values {}
        foreach key $keys {
            lappend values [dict get [lindex $device 2] $key]
        }
        if {$size eq ""} {
            set size $values
        } elseif {$values ne $size} {
            error "[lindex $device 0] is $values, unlike the other units ($size)"
        }
    }
    return $size
}

# ---------------------------------------------------------------------------
# MIM array
# ---------------------------------------------------------------------------

# Draws count equal cap_cmim units in a square array centred on (x, y) and
# returns the extent of the joined top plates. The generator makes one unit,
# with metal5 1.2 um wider than the MIM and metal6 over the MIM contact,
# 0.4 um narrower. The gaps are filled on both metals, which makes one
# bottom plate and one top plate.
proc mim_array {count width length x y} {
    set columns [expr {int(ceil(sqrt($count)))}]
    set rows    [expr {$count / $columns}]
    if {$rows * $columns != $count || $rows != $columns} {
        error "$count MIM units do not form a square array"
    }

    # The generator clips a side beyond its limits with only a warning
    set limits [sg13g2::cap_cmim_defaults]
    if {$width < [dict get $limits wmin] || $width > [dict get $limits wmax]
            || $length < [dict get $limits lmin] || $length > [dict get $limits lmax]} {
        error "MIM unit $width um by $length um is beyond the generator's limits"
    }
    set unit [magic::gencell_makecell sg13g2::cap_cmim w $width l $length \
        nx 1 ny 1 doports 0]
    set pitch_x [expr {$width + 1.8}]
    set pitch_y [expr {$length + 1.8}]
    set left    [expr {$x - ($columns - 1) * $pitch_x / 2.0}]
    set bottom  [expr {$y - ($rows - 1) * $pitch_y / 2.0}]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            place $unit [expr {$left + $column * $pitch_x}] [expr {$bottom + $row * $pitch_y}]
        }
    }

    # Bottom plate
    set half_x [expr {(($columns - 1) * $pitch_x + $width + 1.2) / 2.0}]
    set half_y [expr {(($rows - 1) * $pitch_y + $length + 1.2) / 2.0}]
    rect m5 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]

    # Top plate, one metal6 sheet over the units' contacts and the gaps
    set top_x [expr {$half_x - 0.8}]
    set top_y [expr {$half_y - 0.8}]
    rect m6 [expr {$x - $top_x}] [expr {$y - $top_y}] [expr {$x + $top_x}] [expr {$y + $top_y}]

    return [list [expr {$x - $top_x}] [expr {$y - $top_y}] [expr {$x + $top_x}] [expr {$y + $top_y}]]
}
