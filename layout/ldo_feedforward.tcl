# ---------------------------------------------------------------------------
# ldo_feedforward.tcl  layout of the feedforward capacitor Cff
# ---------------------------------------------------------------------------

set here      [file dirname [file normalize [info script]]]
set gds_file  [file join $here .. build gds ldo_feedforward.gds]
set schematic [file join $here .. cells ldo_feedforward.spice]
file mkdir [file dirname $gds_file]
source [file join $here lib capacitors.tcl]

# ---------------------------------------------------------------------------
# Sizes from the schematic
# ---------------------------------------------------------------------------

set capacitors [schematic_devices $schematic cap_cmim]
lassign [common_size $capacitors {w l}] cap_width cap_length
foreach capacitor $capacitors {
    if {[lindex $capacitor 1] ne {FFN VOUT}} {
        error "$schematic: [lindex $capacitor 0] is not from FFN to VOUT"
    }
}

cellname create ldo_feedforward
load ldo_feedforward

# ---------------------------------------------------------------------------
# Cff
# ---------------------------------------------------------------------------

lassign [mim_array [llength $capacitors] $cap_width $cap_length 0 0] \
    top_left top_bottom top_right top_top

# ---------------------------------------------------------------------------
# Ports, in the schematic's order
# ---------------------------------------------------------------------------

port_label VOUT m5 0 [expr {$top_bottom - 0.5}] 1
port_label FFN  m6 0 0 2

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
gds write $gds_file
quit -noprompt
