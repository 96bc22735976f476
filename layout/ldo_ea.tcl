# ---------------------------------------------------------------------------
# ldo_ea.tcl  layout of the folded-cascode error amplifier
# ---------------------------------------------------------------------------

set here      [file dirname [file normalize [info script]]]
set gds_file  [file join $here .. build gds ldo_ea.gds]
set schematic [file join $here .. cells ldo_ea.spice]
file mkdir [file dirname $gds_file]
source [file join $here lib capacitors.tcl]
source [file join $here lib rows.tcl]

# ---------------------------------------------------------------------------
# Devices from the schematic
# ---------------------------------------------------------------------------

# Every finger is drawn as a device of its own, w/ng wide, with the nets of
# its schematic instance, so that sizes and connections follow the schematic
set devices [schematic_fingers $schematic]

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Rows with their well net, gate side, finger pitch and slots. A pitch of
# 2.4 um leaves 0.52 um between the diffusions of 1 um fingers, and 5.2 um
# leaves the same between the 4 um fingers of the fold sinks. A slot holds
# one finger of a schematic device, or a dummy of the row's first device
# whose terminals all go to the well net, so that LVS drops it.
#
#   P1  tail and boost cap units in common centroid, then the boost copy and
#       the start-up pull-up with its inverter's PMOS
#   P2  lower load devices, common centroid
#   P3  load cascodes, common centroid
#   Q1  input pair, crossed over the two rows, in its own well on TAIL
#   Q2
#   N1  NMOS cascodes, common centroid, then the inverter's NMOS
#   N2  fold sinks, a checkerboard over the two rows
#   N3
set rows {
    P1 {VIN  bottom 2.4 {dummy XMT1 XMBL XMT2 XMT3 XMBL2 XMT4 dummy XMB XMPU XMHP}}
    P2 {VIN  bottom 2.4 {dummy XM9 XM10 XM10 XM9 XM9 XM10 XM10 XM9 dummy}}
    P3 {VIN  bottom 2.4 {dummy XM7 XM8 XM8 XM7 dummy}}
    Q1 {TAIL bottom 2.4 {dummy XM1 XM2 dummy}}
    Q2 {TAIL top    2.4 {dummy XM2 XM1 dummy}}
    N1 {VSS  bottom 2.4 {dummy XM5 XM6 XM6 XM5 dummy XMHN}}
    N2 {VSS  bottom 5.2 {dummy XM3 XM4 XM3 XM4 XM3 dummy}}
    N3 {VSS  top    5.2 {dummy XM4 XM3 XM4 XM3 XM4 dummy}}
}

# Q1 and Q2 share one gate zone, so their gate lines take opposite sides
# of the 0.96 um pads
set gate_shift {Q1 -0.35 Q2 0.35}

# Plan from the top. A tie is a line of well or substrate contacts under
# metal1, which the rail strips of the nearest row reach. A zone holds
# metal2 tracks, one net each, listed from the top. A row's strips run
# across its strip zone to their tracks, and its gate pads reach its gate
# zone. In the pair, INP and INN, and FOLDA and FOLDB, each have one near
# and one far connection. No rail or bias track runs beside GATE (OUT).
set plan {
    tie  T0   VIN
    zone P1S  {HOLDB TAIL OUT BOOST}
    row  P1   {P1S P1G}
    zone P1G  {HOLDB HOLD OUT VBP}
    tie  T1   VIN
    zone P2S  {PB PA}
    row  P2   {P2S P2G}
    zone P2G  {DA}
    tie  T2   VIN
    zone P3S  {PB DA PA OUT}
    row  P3   {P3S P3G}
    zone P3G  {VCP}
    gap  2.5  {}
    tie  Q0   TAIL
    zone Q1S  {TAIL FOLDB FOLDA}
    row  Q1   {Q1S QG}
    zone QG   {INP INN}
    row  Q2   {Q2S QG}
    zone Q2S  {FOLDB FOLDA TAIL}
    tie  Q3   TAIL
    gap  1.5  {}
    tie  S0   VSS
    zone N1S  {HOLDB DA FOLDA FOLDB OUT}
    row  N1   {N1S N1G}
    zone N1G  {VCN HOLD}
    tie  S1   VSS
    zone N2S  {FOLDB FOLDA}
    row  N2   {N2S NG}
    zone NG   {VBN}
    row  N3   {N3S NG}
    zone N3S  {FOLDB FOLDA}
    tie  S2   VSS
}

# Metal3 risers join the tracks of one net across zones. FOLDA and FOLDB
# run down beside the pair, mirrored, and TAIL beside FOLDB. The others
# keep to channels left and right of the rows, where GATE (OUT) has 1.2 um
# to its only neighbour, HOLD, which is quiet in use.
set risers {
    PA    -20.5
    FOLDA  -5.4
    FOLDB   5.4
    TAIL    6.6
    PB     20.5
    DA     21.3
    HOLDB  22.1
    HOLD   22.9
    OUT    24.1
}

# Metal2 tracks of 0.3 um at a 0.6 um pitch, so no line is wide
set track_pitch 0.6

# Rail ladders, metal1 joining the tie lines of one rail at the left
set ladder_x -19.2

cellname create ldo_ea
load ldo_ea

# ---------------------------------------------------------------------------
# Vertical positions
# ---------------------------------------------------------------------------

set shapes [dict create]
foreach {row spec} $rows {
    lassign $spec well side pitch slots
    dict set shapes $row [list $side [widest_finger $slots]]
}
walk_plan $plan $shapes

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# The matched slots, up to the last dummy, are centred on x = 0, and the
# slots after them extend the row to the right
proc slot_x {slots index pitch} {
    set after [lsearch -exact [lreverse $slots] dummy]
    set matched [expr {[llength $slots] - $after}]
    return [expr {($index - ($matched - 1) / 2.0) * $pitch}]
}

# Extent of the drawn fingers, for the wells and ties
set row_extent [dict create]

foreach {row spec} $rows {
    lassign $spec well side pitch slots
    set context [row_context $row $well $side]
    set stub_shift [expr {[dict exists $gate_shift $row] ? [dict get $gate_shift $row] : 0}]
    set dummy_device [lindex $slots [lsearch -not -exact $slots dummy]]
    set x_low  {}
    set x_high {}
    foreach slot $slots index [lsearch -all $slots *] {
        set x [slot_x $slots $index $pitch]
        lassign [draw_finger $context $slot $dummy_device $x [expr {$x + $stub_shift}]] low high
        lappend x_low  $low
        lappend x_high $high
    }
    dict set row_extent $row [list [tcl::mathfunc::min {*}$x_low] [tcl::mathfunc::max {*}$x_high]]
}
check_placed

# ---------------------------------------------------------------------------
# Ties, ladders and wells
# ---------------------------------------------------------------------------

proc span {row_list} {
    global row_extent
    set low  {}
    set high {}
    foreach row $row_list {
        lassign [dict get $row_extent $row] x1 x2
        lappend low $x1
        lappend high $x2
    }
    return [list [tcl::mathfunc::min {*}$low] [tcl::mathfunc::max {*}$high]]
}

set vin_rows  {P1 P2 P3}
set tail_rows {Q1 Q2}
set vss_rows  {N1 N2 N3}
lassign [span $vin_rows] vin_left vin_right
lassign [span $tail_rows] tail_left tail_right
lassign [span $vss_rows] vss_left vss_right

dict for {tie spec} $ties {
    lassign $spec net y
    switch $net {
        VIN  {tie_line hvnsc hvnsd [expr {$ladder_x - 0.3}] [expr {$vin_right + 0.6}] $y}
        TAIL {tie_line hvnsc hvnsd [expr {$tail_left - 0.6}] [expr {$tail_right + 0.6}] $y}
        VSS  {tie_line hvpsc hvpsd [expr {$ladder_x - 0.3}] [expr {$vss_right + 0.6}] $y}
    }
}

# Ladders join the tie lines of VIN and of VSS. TAIL's two lines are
# joined through the pair's sources and the TAIL riser.
foreach {first last} {T0 T2 S0 S2} {
    set y1 [lindex [dict get $ties $first] 1]
    set y2 [lindex [dict get $ties $last] 1]
    rect m1 [expr {$ladder_x - 0.3}] $y2 [expr {$ladder_x + 0.3}] $y1
}

# N-wells, 0.7 um beyond the tie implants. The VIN well ends 0.32 um below
# the lowest pad line, where the generator's own well ends.
set t0 [lindex [dict get $ties T0] 1]
rect nwell [expr {$ladder_x - 0.9}] [expr {[dict get $row_pad P3] - 0.32}] \
    [expr {$vin_right + 1.2}] [expr {$t0 + 0.85}]
set q0 [lindex [dict get $ties Q0] 1]
set q3 [lindex [dict get $ties Q3] 1]
rect nwell [expr {$tail_left - 1.2}] [expr {$q3 - 0.85}] \
    [expr {$tail_right + 1.2}] [expr {$q0 + 0.85}]

# ---------------------------------------------------------------------------
# Risers and tracks
# ---------------------------------------------------------------------------

draw_risers_and_tracks

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------

row_ports {
    VIN  m1 T0
    VSS  m1 S2
    INP  m2 QG
    INN  m2 QG
    OUT  m3 riser
    VBP  m2 P1G
    VBN  m2 NG
    VCN  m2 N1G
    VCP  m2 P3G
    HOLD m3 riser
}
riser_labels {TAIL PA PB DA FOLDA FOLDB HOLDB}
lassign [track_point P1S BOOST] x y
name_label BOOST m2 $x $y

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
gds write $gds_file
quit -noprompt
