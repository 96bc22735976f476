# ---------------------------------------------------------------------------
# ldo_miller.tcl  layout of the Miller capacitor with Rz
# ---------------------------------------------------------------------------

set here      [file dirname [file normalize [info script]]]
set gds_file  [file join $here .. build gds ldo_miller.gds]
set schematic [file join $here .. cells ldo_miller.spice]
file mkdir [file dirname $gds_file]
source [file join $here lib capacitors.tcl]

# ---------------------------------------------------------------------------
# Sizes from the schematic
# ---------------------------------------------------------------------------

set capacitors [schematic_devices $schematic cap_cmim]
lassign [common_size $capacitors {w l}] cap_width cap_length
set resistors  [schematic_devices $schematic rppd]
if {[llength $resistors] != 1} {
    error "$schematic: expected one rppd, found [llength $resistors]"
}
lassign [lindex $resistors 0] res_name res_nets res_size
set res_width  [dict get $res_size w]
set res_length [dict get $res_size l]
if {[dict exists $res_size b] && [dict get $res_size b] != 0} {
    error "$schematic: $res_name is bent, and this script draws it straight"
}

# The top plates meet Rz and the bottom plates VOUT
set middle [lindex $res_nets 1]
foreach capacitor $capacitors {
    if {[lindex $capacitor 1] ne [list $middle VOUT]} {
        error "$schematic: [lindex $capacitor 0] is not from $middle to VOUT"
    }
}

cellname create ldo_miller
load ldo_miller

# ---------------------------------------------------------------------------
# Cc
# ---------------------------------------------------------------------------

# The bottom plate reaches 0.8 um beyond the top plate
lassign [mim_array [llength $capacitors] $cap_width $cap_length 0 0] \
    top_left top_bottom top_right top_top
set plate_left   [expr {$top_left - 0.8}]
set plate_bottom [expr {$top_bottom - 0.8}]

# ---------------------------------------------------------------------------
# Rz and its substrate tie
# ---------------------------------------------------------------------------

# Rz stands upright beside the array, clear of the bottom plate
set res_x    [expr {$plate_left - 2.2}]
place [resistor_cell rppd $res_width $res_length] $res_x 0

# Head contacts lie 0.28 um beyond each end of the body
set head_y [expr {$res_length / 2.0 + 0.28}]

# Tie line of 0.16 um contacts in 0.3 um of implant under 0.6 um of metal1,
# which also takes the body of Rz to VSS
set tie_x [expr {$res_x - 2.5}]
set tie_y [expr {$res_length / 2.0}]
tie psc psd [expr {$tie_x - 0.3}] -$tie_y [expr {$tie_x + 0.3}] $tie_y

# GATE head
rect m1 [expr {$res_x - 0.3}] [expr {-$head_y - 0.35}] [expr {$res_x + 0.3}] [expr {-$head_y + 0.18}]

# ---------------------------------------------------------------------------
# Rz to the top plates
# ---------------------------------------------------------------------------

# Via steps 0.5 um apart from the upper head, so that no two cuts are
# stacked. The pads are painted first and the cuts over them.
set via_y   [expr {$head_y + 0.5}]
set stack_x [expr {$res_x + 2.5}]
rect m1 [expr {$res_x - 0.3}] [expr {$head_y - 0.18}] [expr {$res_x + 0.3}] [expr {$via_y + 0.22}]
foreach {upper step} {m2 0.0  m3 0.5  m4 1.0} {
    set x [expr {$res_x + $step}]
    rect $upper [expr {$x - 0.15}] [expr {$via_y - 0.15}] [expr {$x + 0.65}] [expr {$via_y + 0.15}]
}

# TopVia1 of 0.62 um on a metal5 pad, under a metal6 bar that meets the top
# plates along their upper edge
rect m5 [expr {$res_x + 1.35}] [expr {$via_y - 0.41}] [expr {$stack_x + 0.41}] [expr {$via_y + 0.41}]
rect m6 [expr {$stack_x - 0.82}] $top_top $top_right [expr {$via_y + 0.82}]
foreach {via step} {via1 0.0  via2 0.5  via3 1.0  via4 1.5} {
    square $via [expr {$res_x + $step}] $via_y 0.2
}
square via5 $stack_x $via_y 0.62

# ---------------------------------------------------------------------------
# Ports, in the schematic's order
# ---------------------------------------------------------------------------

port_label GATE m1 $res_x [expr {-$head_y - 0.1}] 1
port_label VOUT m5 0 [expr {$plate_bottom + 0.3}] 2
port_label VSS  m1 $tie_x 0 3

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
gds write $gds_file
quit -noprompt
