# ---------------------------------------------------------------------------
# test_layout_scripts.tcl  EXTBlock step, schematic reader, layout picture
# ---------------------------------------------------------------------------

set ::root   [file normalize [file join [file dirname [info script]] ..]]
set ::python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set ::folder [file join $::root build tests layout_scripts]
file mkdir $::folder

# Writes a GDS whose one cell holds the given boxes: {layer datatype x1 y1 x2 y2} in um
proc write_gds {name boxes {cell top}} {
    set path [file join $::folder $name.gds]
    set lines [list "import klayout.db as db" "layout = db.Layout()" \
        "layout.dbu = 0.001" "top = layout.create_cell('$cell')"]
    foreach box $boxes {
        lassign $box layer datatype x1 y1 x2 y2
        lappend lines "top.shapes(layout.layer($layer, $datatype)).insert(db.DBox($x1, $y1, $x2, $y2))"
    }
    lappend lines "layout.write('$path')"
    exec $::python -c [join $lines \n]
    return $path
}

# Boxes of one layer after merging, as "x1 y1 x2 y2" in um
proc read_boxes {path layer datatype} {
    set lines [list "import klayout.db as db" "layout = db.Layout()" "layout.read('$path')" \
        "index = layout.find_layer($layer, $datatype)" \
        "region = db.Region() if index is None else db.Region(layout.top_cell().begin_shapes_rec(index))" \
        "for box in region.merged().each(): print(box.to_dtype(layout.dbu).bbox())"]
    set result {}
    foreach line [split [exec $::python -c [join $lines \n]] \n] {
        if {[regexp {^\((\S+),(\S+);(\S+),(\S+)\)$} $line -> x1 y1 x2 y2]} {
            lappend result [list $x1 $y1 $x2 $y2]
        }
    }
    return $result
}

proc extblock {path} {
    exec $::python [file join $::root scripts gds_extblock.py] $path
}

# ---------------------------------------------------------------------------
# EXTBlock
# ---------------------------------------------------------------------------

test extblock_over_resistor_only {
    # a resistor's pSD and, 5 um away, a substrate tap's pSD
    set path [write_gds resistor {
        {128 0 0 0 2 7.5} {14 0 -0.2 -0.6 2.2 8.1} {14 0 7 0 8 1}
    }]
    extblock $path
    check::equal [read_boxes $path 111 0] {{-0.2 -0.6 2.2 8.1}}
}

test extblock_and_nsd_over_rhigh {
    set boxes {{128 0 0 0 0.5 68} {14 0 -0.2 -0.6 0.7 68.6}}
    set path [write_gds rhigh $boxes rhigh_X1]
    extblock $path
    check::equal [read_boxes $path 111 0] {{-0.2 -0.6 0.7 68.6}}
    check::equal [read_boxes $path 7 0] {{-0.2 -0.6 0.7 68.6}}
    set path [write_gds rppd $boxes rppd_X1]
    extblock $path
    check::equal [read_boxes $path 7 0] {}
}

test extblock_without_implant_fails {
    set path [write_gds bare {{128 0 0 0 2 7.5}}]
    check::fails [list extblock $path]
}

test extblock_leaves_other_layouts {
    set path [write_gds transistor {{1 0 0 0 2 1} {14 0 0 0 2 1}}]
    extblock $path
    check::equal [read_boxes $path 111 0] {}
}

test extblock_missing_file_fails {
    check::fails [list extblock [file join $::folder none.gds]]
}

# ---------------------------------------------------------------------------
# Sizes from the schematic
# ---------------------------------------------------------------------------

# The capacitor blocks' reader, without Magic, on one subcircuit of the case
# file at a time
source [file join $::root layout lib capacitors.tcl]

proc read_units {subcircuit device} {
    set file [open [file join $::root tests cases layout_units.spice]]
    set text [read $file]
    close $file
    set start [string first ".subckt $subcircuit " $text]
    set end   [string first ".ends $subcircuit" $text]
    if {$start < 0 || $end < $start} {
        error "no subcircuit $subcircuit in layout_units.spice"
    }
    set body [string range $text $start [expr {$end - 1}]]
    set path [file join $::folder $subcircuit.spice]
    set file [open $path w]
    puts $file $body
    close $file
    schematic_devices $path $device
}

test reader_finds_units_and_nets {
    set capacitors [read_units units cap_cmim]
    check::equal [llength $capacitors] 2
    check::equal [lindex $capacitors 0 1] {MID VOUT}
    check::equal [common_size $capacitors {w l}] {15.8 15.8}
    set resistor [lindex [read_units units rppd] 0]
    check::equal [lindex $resistor 1] {GATE MID VSS}
    check::equal [dict get [lindex $resistor 2] l] 38
    check::equal [dict get [lindex $resistor 2] b] 0
}

test reader_refuses_unequal_units {
    check::fails {common_size [read_units uneven cap_cmim] {w l}} "*unlike the other units*"
}

test reader_refuses_a_multiplier {
    check::fails {read_units multiplied cap_cmim} "*has m=*"
}

test reader_refuses_a_garbled_size {
    check::fails {read_units garbled cap_cmim} "*cannot read*"
}

test reader_refuses_a_missing_device {
    check::fails {read_units uneven rppd} "*holds no rppd*"
}

# ---------------------------------------------------------------------------
# Picture
# ---------------------------------------------------------------------------

proc png_size {path} {
    set file [open $path rb]
    set header [read $file 24]
    close $file
    binary scan $header x16IuIu width height
    return [list $width $height]
}

test picture_width_and_aspect {
    set path [write_gds block {{8 0 0 0 100 20}}]
    set png [file join $::folder block.png]
    exec $::python [file join $::root scripts layout_png.py] $path $png 400
    check::equal [png_size $png] {400 80}
}

test picture_of_a_tall_layout_is_bounded_by_height {
    set path [write_gds tall {{8 0 0 0 50 100}}]
    set png [file join $::folder tall.png]
    exec $::python [file join $::root scripts layout_png.py] $path $png
    check::equal [png_size $png] {200 400}
    exec $::python [file join $::root scripts layout_png.py] $path $png 100 300
    check::equal [png_size $png] {100 200}
}

test picture_of_empty_layout_fails {
    set path [write_gds empty {}]
    set png [file join $::folder empty.png]
    check::fails [list exec $::python [file join $::root scripts layout_png.py] $path $png]
}
