# ---------------------------------------------------------------------------
# model.tcl  model fit from block runs, compared with transistors
# ---------------------------------------------------------------------------

namespace eval ::modelbench {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Block runs sweep ac dec 1 1k 10meg. Conductances are read at 1 kHz,
    # capacitances at 1 MHz and the amplifier's inner pole at 10 MHz.
    variable frequencies {1e3 1e4 1e5 1e6 1e7}
    variable low         0
    variable high        3
    variable top         4

    # design values the fit keeps (cells/ldo_ea.spice, cells/ldo_pass.spice)
    variable i_boost     2e-3
    variable vdsat       0.1

    # a two-point fit whose abscissas lie closer than this is undecided
    variable spread      0.05

    # slew drive runs: FB - VREF at the ends of the DC sweep, in its
    # proportional range, and the knee of the smooth window (design value)
    variable drive_end   0.4
    variable drive_step  0.02
    variable drive_probe 0.04
    variable window_soft 0.25e-3

    # amplifier slew runs: input overdrive, and GATE swept over this span
    # next to each rail in 10 mV steps
    variable overdrive   0.3
    variable swing_span  0.5
    variable swing_steps 50

    variable boltzmann   1.380649e-23
    variable charge      1.602176634e-19
}

source [file join $::modelbench::root scripts ngspice_log.tcl]

# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

proc ::modelbench::number {word} {
    if {![string is double -strict $word] || $word != $word || abs($word) == Inf} {
        error "modelbench: \"$word\" is not a number"
    }
    return [expr {double($word)}]
}

# SPICE values as signoff passes them, such as 10m or 200p
proc ::modelbench::spice_number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set word [string tolower [string trim $word]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $word - mantissa suffix]} {
        error "modelbench: \"$word\" is not a SPICE value"
    }
    set value [number $mantissa]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return $value
}

proc ::modelbench::setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "modelbench: $name is not set"
    }
    return [string trim $::env($name)]
}

# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------

# Lines of a log that void a run, with a deck's own refusal and any failed
# step. Each deck checks that VOUT regulates.
proc ::modelbench::faults {text} {
    ngspicelog::faults $text {{does not regulate} {failed}}
}

# Every "name = value" line of the text, as a dict. Each name of the list
# must be printed exactly once and be a finite number.
proc ::modelbench::readings {text names} {
    set seen {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line - name value]} {
            dict lappend seen $name $value
        }
    }
    set values {}
    foreach name $names {
        if {![dict exists $seen $name]} {
            error "modelbench: $name is missing"
        }
        set found [dict get $seen $name]
        if {[llength $found] != 1} {
            error "modelbench: $name is printed [llength $found] times, not once"
        }
        dict set values $name [number [lindex $found 0]]
    }
    return $values
}

# Complex readings: NAME_reK and NAME_imK for each index K
proc ::modelbench::phasors {values names indices} {
    set result {}
    foreach name $names {
        set points {}
        foreach index $indices {
            lappend points [list [dict get $values ${name}_re$index] [dict get $values ${name}_im$index]]
        }
        dict set result $name $points
    }
    return $result
}

proc ::modelbench::phasor_names {names indices} {
    set result {}
    foreach name $names {
        foreach index $indices {
            lappend result ${name}_re$index ${name}_im$index
        }
    }
    return $result
}

# ngspice lines that print each quantity's real and imaginary part at each
# index of the last analysis
proc ::modelbench::phasor_lines {quantities indices} {
    set lines {}
    foreach {name expression} $quantities {
        lappend lines "let $name = $expression"
        foreach index $indices {
            lappend lines "let ${name}_re$index = real(${name}\[$index\])" \
                    "let ${name}_im$index = imag(${name}\[$index\])" \
                    "print ${name}_re$index" "print ${name}_im$index"
        }
    }
    return [join $lines \n]
}

proc ::modelbench::scalar_lines {quantities} {
    set lines {}
    foreach {name expression} $quantities {
        lappend lines "let $name = $expression" "print $name"
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Running ngspice
# ---------------------------------------------------------------------------

proc ::modelbench::read_text {path} {
    if {![file exists $path]} {
        error "modelbench: $path does not exist"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc ::modelbench::write {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Runs one deck in batch mode, keeps its log beside it, and returns stdout.
# stderr is read for faults as well, since ngspice prints its errors there.
proc ::modelbench::simulate {deck} {
    set log    "[file rootname $deck].log"
    set errors "[file rootname $deck].err"
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck > $log 2> $errors} message]
    set text [read_text $log]
    set error_text [read_text $errors]

    if {$status} {
        error "modelbench: ngspice failed on [file tail $deck]: $message"
    }
    set found [faults "$text\n$error_text"]
    if {[llength $found]} {
        error "modelbench: [file tail $deck] reported \"[lindex $found 0]\""
    }
    return $text
}

# ---------------------------------------------------------------------------
# Transistor deck, the regulator at full and zero load
# ---------------------------------------------------------------------------

proc ::modelbench::transistor_deck {header netlist iload cload} {
    variable root
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
            @ILOAD@ $iload @CLOAD@ $cload] {model bench, regulator on transistors
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/cahoot_rail.spice"

* ---- sources as in the psrr bench ------------------------------------------
.param iload=@ILOAD@
VIN    VIN    0      DC {vdd} AC 1
VREF0  VREF0  0      0.4
RREF   VREF0  VREF   20k
IBIAS  VIN    IBIAS  2u
RBIAS  VIN    IBIAS  10Meg
RT3    TRIM3  0      1k
RT2    TRIM2  0      1k
RT1    TRIM1  0      1k
RT0    TRIM0  0      1k

* ---- regulator and load -----------------------------------------------------
XDUT VIN 0 VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0 cahoot_rail
BLOAD VOUT 0 I={iload}*tanh(max(v(VOUT), 0)/0.1)
CLOAD VOUT 0 @CLOAD@

.control
set numdgt=10
op
let full_vout = v(vout)
let full_gate = v(xdut.gate)
let full_fb = v(xdut.fb)
print full_vout
print full_gate
print full_fb
ac dec 20 10 10meg
let psrr_db = -db(v(vout))
meas ac psrr_100k_db find psrr_db at=100k

alterparam iload=0
reset
op
let zero_vout = v(vout)
let zero_gate = v(xdut.gate)
let zero_fb = v(xdut.fb)
print zero_vout
print zero_gate
print zero_fb
.endc
.end
}]
}

proc ::modelbench::transistor_names {} {
    return {full_vout full_gate full_fb psrr_100k_db zero_vout zero_gate zero_fb}
}

# No figure rests on an operating point that does not regulate
proc ::modelbench::regulates {vout} {
    set vout [number $vout]
    if {$vout < 1.0 || $vout > 1.4} {
        error "modelbench: VOUT of $vout V is not regulated"
    }
    return $vout
}

# ---------------------------------------------------------------------------
# Block deck
# ---------------------------------------------------------------------------

# Each block runs at the operating point that it has in the regulator. The
# amplifier's output is held at its loop level by a servo on INP that is open
# above a microhertz, so the boost sees the right pass gate voltage.
proc ::modelbench::amplifier_lines {load gate fb vout} {
    return [string map [list @L@ $load @GATE@ $gate @FB@ $fb @VOUT@ $vout] {
* amplifier and slew drive with their own bias, @L@ load
VINA_@L@    VINA_@L@    0           DC {vdd} AC 0
VREF0_@L@   VREF0_@L@   0           0.4
RREF_@L@    VREF0_@L@   VREF_@L@    20k
IBIAS_@L@   VINL_@L@    IBIAS_@L@   2u
RBIAS_@L@   VINL_@L@    IBIAS_@L@   10Meg
XBIAS_@L@ VINA_@L@ 0 IBIAS_@L@ VREF_@L@ VBP_@L@ VBN_@L@ VCN_@L@ VCP_@L@ HOLD_@L@ ldo_bias
XEA_@L@ VINA_@L@ 0 INP_@L@ VREF_@L@ OUT_@L@ VBP_@L@ VBN_@L@ VCN_@L@ VCP_@L@ HOLD_@L@ ldo_ea
XSLEW_@L@ VINA_@L@ 0 INP_@L@ VREF_@L@ OUT_@L@ VBP_@L@ VBN_@L@ HOLD_@L@ ldo_slew
VMEAS_@L@   OUT_@L@     GATE_@L@    DC 0
VEXC_@L@    GATE_@L@    SHORT_@L@   DC 0 AC 0
CSHORT_@L@  SHORT_@L@   0           1
* the pass gate as load, and IBIAS, on a supply of their own
VINL_@L@    VINL_@L@    0           DC {vdd}
VLOUT_@L@   LOUT_@L@    0           DC @VOUT@
XLOAD_@L@ VINL_@L@ 0 GATE_@L@ LOUT_@L@ ldo_pass
* servo, closed at DC only
EBUF_@L@    GBUF_@L@    0           GATE_@L@ 0 1
RLP_@L@     GBUF_@L@    GDC_@L@     1G
CLP_@L@     GDC_@L@     0           1
BSERVO_@L@  INP0_@L@    0           V=@FB@+@GATE@-v(GDC_@L@)
VAC_@L@     INP_@L@     INP0_@L@    DC 0 AC 0
}]
}

proc ::modelbench::pass_lines {load gate vout} {
    return [string map [list @L@ $load @GATE@ $gate @VOUT@ $vout] {
* pass device, @L@ load
VINP_@L@    VINP_@L@    0           DC {vdd} AC 0
VPG_@L@     PG_@L@      0           DC @GATE@ AC 0
VPD_@L@     PD_@L@      0           DC @VOUT@ AC 0
XPASS_@L@ VINP_@L@ 0 PG_@L@ PD_@L@ ldo_pass
}]
}

proc ::modelbench::block_deck {header netlist levels} {
    dict with levels {}
    set text "model bench, blocks at their loop operating points\n"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    foreach load {zero full} {
        append text [pass_lines $load [set ${load}_gate] [set ${load}_vout]]
        append text [amplifier_lines $load [set ${load}_gate] [set ${load}_fb] [set ${load}_vout]]
    }
    append text [string map [list @GATE@ $full_gate @VOUT@ $full_vout @ZVOUT@ $zero_vout @FB@ $full_fb] {
* Miller block
VMG         MG          0           DC @GATE@ AC 0
VMO         MO          0           DC @VOUT@ AC 0
XMILLER MG MO 0 ldo_miller

* feedforward block
VFO         FO          0           DC @VOUT@ AC 0
VFN         FN          0           DC @FB@ AC 0
XFF FO FN ldo_feedforward

* divider at code 0000, FB loaded by one input device of the amplifier
VIND        VIND        0           DC {vdd} AC 0
VDO         DO          0           DC @ZVOUT@ AC 0
RT3D        TRIM3D      0           1k
RT2D        TRIM2D      0           1k
RT1D        TRIM1D      0           1k
RT0D        TRIM0D      0           1k
XDIV VIND 0 DO VBP_zero TRIM3D TRIM2D TRIM1D TRIM0D DFB DFFN ldo_divider
XDLOAD DTAIL DFB DTAIL VIND sg13_hv_pmos w=20u l=1u ng=2
VDTAIL      DTAIL       0           1.2
IDFB        0           DFB         DC 0 AC 0
IDFF        0           DFFN        DC 0 AC 0
}]

    set indices [list $::modelbench::low $::modelbench::high $::modelbench::top]
    append text "\n.control\nset numdgt=10\nop\n"
    append text [scalar_lines {
        zero_pass_current  i(vpd_zero)
        full_pass_current  i(vpd_full)
        zero_amp_gate      v(gate_zero)
        full_amp_gate      v(gate_full)
        zero_amp_supply    -i(vina_zero)
        full_amp_supply    -i(vina_full)
        divider_supply     -i(vind)
        divider_current    -i(vdo)
        divider_out        v(do)
        divider_fb         v(dfb)
        divider_tap        v(dffn)
    }]
    append text "\n\n* ---- VIN ----\nalter vinp_zero ac=1\nalter vinp_full ac=1\n"
    append text "alter vina_zero ac=1\nalter vina_full ac=1\nac dec 1 1k 10meg\n"
    append text [phasor_lines {
        supply_zero_pass_gate  i(vpg_zero)
        supply_full_pass_gate  i(vpg_full)
        supply_zero_amp        i(vmeas_zero)
        supply_full_amp        i(vmeas_full)
    } $indices]
    append text "\nalter vinp_zero ac=0\nalter vinp_full ac=0\nalter vina_zero ac=0\nalter vina_full ac=0\n"
    append text "\n* ---- gate side ----\nalter vpg_zero ac=1\nalter vpg_full ac=1\n"
    append text "alter vexc_zero ac=1\nalter vexc_full ac=1\nalter vmg ac=1\nalter vfo ac=1\nalter idfb ac=1\n"
    append text "ac dec 1 1k 10meg\n"
    append text [phasor_lines {
        drive_zero_pass_gate   i(vpg_zero)
        drive_zero_pass_drain  i(vpd_zero)
        drive_full_pass_gate   i(vpg_full)
        drive_full_pass_drain  i(vpd_full)
        drive_zero_amp         i(vmeas_zero)
        drive_full_amp         i(vmeas_full)
        drive_miller_gate      i(vmg)
        drive_miller_out       i(vmo)
        drive_ff_out           i(vfo)
        drive_ff_tap           i(vfn)
        drive_divider_fb       v(dfb)
    } $indices]
    append text "\nalter vpg_zero ac=0\nalter vpg_full ac=0\nalter vexc_zero ac=0\nalter vexc_full ac=0\n"
    append text "alter vmg ac=0\nalter vfo ac=0\nalter idfb ac=0\n"
    append text "\n* ---- output side ----\nalter vpd_zero ac=1\nalter vpd_full ac=1\n"
    append text "alter vac_zero ac=1\nalter vac_full ac=1\nalter vmo ac=1\nalter idff ac=1\n"
    append text "ac dec 1 1k 10meg\n"
    append text [phasor_lines {
        sense_zero_pass_gate   i(vpg_zero)
        sense_zero_pass_drain  i(vpd_zero)
        sense_full_pass_gate   i(vpg_full)
        sense_full_pass_drain  i(vpd_full)
        sense_zero_amp_gm      i(vmeas_zero)/(v(inp_zero)-v(vref_zero))
        sense_full_amp_gm      i(vmeas_full)/(v(inp_full)-v(vref_full))
        sense_zero_amp_input   -i(vac_zero)
        sense_full_amp_input   -i(vac_full)
        sense_miller_gate      i(vmg)
        sense_miller_out       i(vmo)
        sense_divider_tap      v(dffn)
    } $indices]
    append text "\n.endc\n.end\n"
    return $text
}

proc ::modelbench::block_scalars {} {
    return {zero_pass_current full_pass_current zero_amp_gate full_amp_gate
        zero_amp_supply full_amp_supply divider_supply divider_current divider_out divider_fb divider_tap}
}

proc ::modelbench::block_phasors {} {
    return {supply_zero_pass_gate supply_full_pass_gate supply_zero_amp supply_full_amp
        drive_zero_pass_gate drive_zero_pass_drain drive_full_pass_gate drive_full_pass_drain
        drive_zero_amp drive_full_amp drive_miller_gate drive_miller_out drive_ff_out
        drive_ff_tap drive_divider_fb
        sense_zero_pass_gate sense_zero_pass_drain sense_full_pass_gate sense_full_pass_drain
        sense_zero_amp_gm sense_full_amp_gm sense_zero_amp_input sense_full_amp_input
        sense_miller_gate sense_miller_out sense_divider_tap}
}

# The servo must hold GATE within 20 mV of its loop level at both loads
proc ::modelbench::held {scalars levels} {
    foreach load {zero full} {
        set gate [dict get $scalars ${load}_amp_gate]
        if {abs($gate - [dict get $levels ${load}_gate]) > 0.02} {
            error "modelbench: the amplifier holds GATE at $gate V, not at its loop level [dict get $levels ${load}_gate] V"
        }
    }
}

# ---------------------------------------------------------------------------
# Slew decks, the slew drive and the amplifier in large signal
# ---------------------------------------------------------------------------

# Sources and bias shared by the slew drive's and the amplifier's decks
proc ::modelbench::slew_sources {title header netlist} {
    return [string map [list @TITLE@ $title @HEADER@ $header @NETLIST@ $netlist] {model bench, @TITLE@
.include "@HEADER@"
.include "@NETLIST@"

* ---- sources and bias -------------------------------------------------------
VIN         VIN         0           DC {vdd}
VREF0       VREF0       0           0.4
RREF        VREF0       VREF        20k
IBIAS       VIN         IBIAS       2u
RBIAS       VIN         IBIAS       10Meg
XBIAS VIN 0 IBIAS VREF VBP VBN VCN VCP HOLD ldo_bias
}]
}

# The slew drive at the GATE levels of both loads, with FB swept about VREF
# through the mux's 3 kOhm. FB is driven from the stiff side of RREF, because
# the filter's current through RREF would move VREF with FB.
proc ::modelbench::drive_deck {header netlist levels} {
    variable drive_end
    variable drive_step
    variable drive_probe
    dict with levels {}
    set text [slew_sources "slew drive in large signal" $header $netlist]
    append text [string map [list @ZGATE@ $zero_gate @FGATE@ $full_gate] {
* ---- slew drive at both GATE levels -----------------------------------------
VOFF        FB0         VREF0       DC 0 AC 1
RFB         FB0         FB          3k
VGZ         GZ          0           DC @ZGATE@
VGF         GF          0           DC @FGATE@
XSLEWZ VIN 0 FB VREF GZ VBP VBN HOLD ldo_slew
XSLEWF VIN 0 FB VREF GF VBP VBN HOLD ldo_slew
}]
    set points [expr {int(round(2 * $drive_end / $drive_step))}]
    set probe  [expr {int(round(($drive_end - $drive_probe) / $drive_step))}]
    set indices [list 0 1 $probe [expr {$points / 2}] [expr {$points - $probe}] [expr {$points - 1}] $points]
    set names {end_down near_down probe_down idle probe_up near_up end_up}
    append text "\n.control\nset numdgt=10\n"
    append text "dc voff -$drive_end $drive_end $drive_step\n"
    foreach name $names index $indices {
        foreach load {zero full} source {vgz vgf} {
            append text "let drive_${load}_$name = i($source)\[$index\]\nprint drive_${load}_$name\n"
        }
        append text "let offset_$name = v(fb)\[$index\] - v(vref)\[$index\]\nprint offset_$name\n"
    }

    # small signal in the proportional range of each direction
    foreach direction {up down} sign {{} -} {
        append text "\nalter voff dc=$sign$drive_probe\nac dec 1 1k 10meg\n"
        append text [phasor_lines [list \
                ac_zero_$direction "i(vgz)/(v(fb)-v(vref))" \
                ac_full_$direction "i(vgf)/(v(fb)-v(vref))"] \
                [list $::modelbench::low $::modelbench::high $::modelbench::top]]
        append text "\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# One amplifier with its input overdriven up, then down: its current at both
# loop levels of GATE, then with GATE swept next to the rail it drives to
proc ::modelbench::swing_deck {header netlist levels vdd} {
    variable overdrive
    variable swing_span
    variable swing_steps
    dict with levels {}
    set text [slew_sources "amplifier in large signal" $header $netlist]
    append text [string map [list @ZGATE@ $zero_gate @OVER@ $overdrive] {
* ---- amplifier overdriven ---------------------------------------------------
VINP        INP         VREF        @OVER@
VGATE       GATE        0           DC @ZGATE@
XEA VIN 0 INP VREF GATE VBP VBN VCN VCP HOLD ldo_ea
}]
    set step [expr {$swing_span / $swing_steps}]
    append text "\n.control\nset numdgt=10\n"
    foreach direction {up down} sign {1 -1} start [list [expr {$vdd - $swing_span}] 0] {
        append text "\nalter vinp dc=[expr {$sign * $overdrive}]\n"
        foreach load {zero full} gate [list $zero_gate $full_gate] {
            append text "alter vgate dc=$gate\nop\n"
            append text "let slew_${load}_$direction = [expr {$sign > 0 ? "" : "-"}]i(vgate)\nprint slew_${load}_$direction\n"
        }
        append text "dc vgate $start [expr {$start + $swing_span}] $step\n"
        for {set index 0} {$index <= $swing_steps} {incr index} {
            append text "let swing_${direction}_$index = [expr {$sign > 0 ? "" : "-"}]i(vgate)\[$index\]\nprint swing_${direction}_$index\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

proc ::modelbench::drive_names {} {
    set names {}
    foreach name {end_down near_down probe_down idle probe_up near_up end_up} {
        lappend names drive_zero_$name drive_full_$name offset_$name
    }
    return $names
}

proc ::modelbench::swing_names {} {
    variable swing_steps
    set names {}
    foreach load {zero full} {
        lappend names slew_${load}_up slew_${load}_down
    }
    for {set index 0} {$index <= $swing_steps} {incr index} {
        lappend names swing_up_$index swing_down_$index
    }
    return $names
}

proc ::modelbench::slew_phasors {} {
    return {ac_zero_up ac_full_up ac_zero_down ac_full_down}
}

# ---------------------------------------------------------------------------
# Small-signal values of each block
# ---------------------------------------------------------------------------

proc ::modelbench::omega {index} {
    variable frequencies
    return [expr {2 * acos(-1) * [lindex $frequencies $index]}]
}

proc ::modelbench::re {phasors name index} {
    variable low
    variable high
    variable top
    set position [lsearch -exact [list $low $high $top] $index]
    return [lindex [dict get $phasors $name] $position 0]
}

proc ::modelbench::im {phasors name index} {
    variable low
    variable high
    variable top
    set position [lsearch -exact [list $low $high $top] $index]
    return [lindex [dict get $phasors $name] $position 1]
}

# Capacitance of an admittance's imaginary part at 1 MHz
proc ::modelbench::capacitance {phasors name {sign 1}} {
    variable high
    return [expr {$sign * [im $phasors $name $high] / [omega $high]}]
}

# R and C of a series pair from its admittance at 1 MHz
proc ::modelbench::series_rc {re im index} {
    set magnitude [expr {$re * $re + $im * $im}]
    if {!($magnitude > 0) || !($im > 0)} {
        error "modelbench: admittance $re + j$im is no series RC"
    }
    set resistance [expr {$re / $magnitude}]
    set reactance  [expr {-$im / $magnitude}]
    return [list $resistance [expr {-1.0 / ([omega $index] * $reactance)}]]
}

# Frequency of one pole from the phase lag of a transconductance
proc ::modelbench::pole {re im index} {
    variable frequencies
    if {!($re > 0)} {
        error "modelbench: transconductance $re + j$im at [lindex $frequencies $index] Hz is not positive"
    }
    set lag [expr {-atan2($im, $re)}]
    if {$lag < 0.2 * acos(-1) / 180 || $lag > 0.45 * acos(-1)} {
        error "modelbench: phase lag of [expr {$lag * 180 / acos(-1)}] deg leaves the pole undecided"
    }
    return [expr {[lindex $frequencies $index] / tan($lag)}]
}

# Raw small-signal values of every block, in SI units. Signs follow the
# deck: i(V) is the current into the source's positive node from the circuit.
# Cgd is read from the gate current with the drain driven. The drain current
# with the gate driven holds gm's own phase lag, which at 10 mA outweighs
# Cgd at 1 MHz and gave a negative Cgd at ff_hot.
proc ::modelbench::measure {scalars phasors} {
    variable low
    variable high
    variable top
    set result {}

    # pass device at both loads
    foreach load {zero full} {
        set current [dict get $scalars ${load}_pass_current]
        if {!($current > 0)} {
            error "modelbench: pass current at $load load is $current A"
        }
        set gm  [expr {-[re $phasors drive_${load}_pass_drain $low]}]
        set gds [expr {-[re $phasors sense_${load}_pass_drain $low]}]
        set cgs [capacitance $phasors supply_${load}_pass_gate]
        set cgd [capacitance $phasors sense_${load}_pass_gate]
        set total [capacitance $phasors drive_${load}_pass_gate -1]
        set drain [capacitance $phasors sense_${load}_pass_drain -1]
        dict set result pass $load [dict create current $current gm $gm gds $gds \
                cgs $cgs cgd $cgd cdb [expr {$drain - $cgd}] \
                c_wire [expr {$total - $cgs - $cgd}]]
    }

    # amplifier with the slew drive at both loads
    foreach load {zero full} {
        set gate  [dict get $scalars ${load}_amp_gate]
        set gm    [re $phasors sense_${load}_amp_gm $low]
        set g_out [expr {-[re $phasors drive_${load}_amp $low]}]
        set g_up  [re $phasors supply_${load}_amp $low]
        set c_out [capacitance $phasors drive_${load}_amp -1]
        set c_up  [capacitance $phasors supply_${load}_amp]
        set c_in  [capacitance $phasors sense_${load}_amp_input]
        set f_amp [pole [re $phasors sense_${load}_amp_gm $top] [im $phasors sense_${load}_amp_gm $top] $top]
        dict set result amp $load [dict create gate $gate gm $gm g_up $g_up \
                g_down [expr {$g_out - $g_up}] c_up $c_up c_down [expr {$c_out - $c_up}] \
                c_in $c_in f_amp $f_amp supply [dict get $scalars ${load}_amp_supply]]
    }

    # Miller block, series current at the VOUT end
    lassign [series_rc [re $phasors drive_miller_out $high] [im $phasors drive_miller_out $high] $high] rz cc
    set gate_shunt [expr {-[im $phasors drive_miller_gate $high] - [im $phasors drive_miller_out $high]}]
    set out_shunt  [expr {-[im $phasors sense_miller_out $high] - [im $phasors sense_miller_gate $high]}]
    dict set result miller [dict create rz $rz cc $cc \
            c_gate [expr {$gate_shunt / [omega $high]}] c_out [expr {$out_shunt / [omega $high]}]]

    # feedforward block
    set cff [capacitance $phasors drive_ff_tap]
    set out_shunt [expr {-[im $phasors drive_ff_out $high] - [im $phasors drive_ff_tap $high]}]
    dict set result feedforward [dict create cff $cff c_out [expr {$out_shunt / [omega $high]}]]

    # divider at code 0000
    set vout    [dict get $scalars divider_out]
    set current [dict get $scalars divider_current]
    if {!($current > 0)} {
        error "modelbench: divider current is $current A"
    }
    set total [expr {$vout / $current}]
    set ratio [expr {[dict get $scalars divider_tap] / $vout}]
    set fb    [expr {[dict get $scalars divider_fb] / $vout}]
    if {abs($fb - $ratio) > 1e-3} {
        error "modelbench: FB is at [format %.4f $fb] of VOUT and the code 0000 tap at [format %.4f $ratio]"
    }
    set thevenin [expr {$total * $ratio * (1 - $ratio)}]
    set r_mux [expr {[re $phasors drive_divider_fb $low] - $thevenin}]
    lassign [phasor_inverse [re $phasors sense_divider_tap $high] [im $phasors sense_divider_tap $high]] - tap_im
    dict set result divider [dict create r_divider $total ratio $ratio r_mux $r_mux \
            c_tap [expr {$tap_im / [omega $high]}] supply [dict get $scalars divider_supply]]
    return $result
}

proc ::modelbench::phasor_inverse {re im} {
    set magnitude [expr {$re * $re + $im * $im}]
    if {!($magnitude > 0)} {
        error "modelbench: cannot invert a zero impedance"
    }
    return [list [expr {$re / $magnitude}] [expr {-$im / $magnitude}]]
}

# ---------------------------------------------------------------------------
# Fit of the model parameters
# ---------------------------------------------------------------------------

proc ::modelbench::thermal_voltage {temp} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp + 273.15) / $charge}]
}

# Saturation factor of the model's pass current
proc ::modelbench::saturation {vsd lambda} {
    variable vdsat
    return [expr {(1 + $lambda * $vsd) * tanh($vsd / $vdsat)}]
}

proc ::modelbench::gm_per_current {q n ut} {
    return [expr {(1 - exp(-$q)) / ($q * $n * $ut)}]
}

# EKV fit of the pass device: gm/I at both loads gives the inversion level
# and n, the full-load gate voltage gives VT, and gds/I there gives lambda.
# Each point is a dict of current, gm, gds, vsg and vsd.
proc ::modelbench::fit_pass {zero full ut} {
    variable vdsat
    foreach point [list $zero $full] {
        foreach key {current gm gds vsg vsd} {
            set value [number [dict get $point $key]]
            if {$key in {current gm gds vsd} && !($value > 0)} {
                error "modelbench: pass $key of $value cannot be fitted"
            }
        }
    }
    set ratio_zero [expr {[dict get $zero gm] / [dict get $zero current]}]
    set ratio_full [expr {[dict get $full gm] / [dict get $full current]}]
    set target [expr {$ratio_zero / $ratio_full}]

    # lambda from the full load, where the row is judged
    set vsd  [dict get $full vsd]
    set edge [expr {2.0 / (sinh(2 * $vsd / $vdsat) * $vdsat)}]
    set slope [expr {[dict get $full gds] / [dict get $full current] - $edge}]
    if {1 - $slope * $vsd <= 0.1} {
        error "modelbench: gds/I of $slope per volt leaves lambda undecided"
    }
    set lambda [expr {$slope / (1 - $slope * $vsd)}]

    # q at zero load scales with the square root of I/saturation
    set scale [expr {sqrt(([dict get $zero current] / [saturation [dict get $zero vsd] $lambda]) /
            ([dict get $full current] / [saturation $vsd $lambda]))}]
    set low  1e-6
    set high 1e4
    set reach_low  [expr {[gm_per_current [expr {$low * $scale}] 1 1] / [gm_per_current $low 1 1]}]
    set reach_high [expr {[gm_per_current [expr {$high * $scale}] 1 1] / [gm_per_current $high 1 1]}]
    if {!($target > $reach_low && $target < $reach_high)} {
        error "modelbench: gm/I falls by [format %.4g $target] between the loads, outside $reach_low to $reach_high, so the pass fit is undecided"
    }
    for {set step 0} {$step < 200} {incr step} {
        set q [expr {sqrt($low * $high)}]
        set here [expr {[gm_per_current [expr {$q * $scale}] 1 1] / [gm_per_current $q 1 1]}]
        if {$here < $target} {
            set low $q
        } else {
            set high $q
        }
    }
    set q [expr {sqrt($low * $high)}]
    set n  [expr {(1 - exp(-$q)) / ($q * $ut * $ratio_full)}]
    set is [expr {[dict get $full current] / ($q * $q * [saturation $vsd $lambda])}]
    set u  [expr {$q > 30 ? $q : log(exp($q) - 1)}]
    set vt [expr {[dict get $full vsg] - 2 * $n * $ut * $u}]
    return [dict create is_pass $is vt_pass $vt n_pass $n lambda_pass $lambda \
            q_zero [expr {$q * $scale}] q_full $q]
}

# y = a + b x through two points. The pair must be spread apart, or else the
# slope would rest on noise.
proc ::modelbench::two_point {x1 y1 x2 y2} {
    variable spread
    if {abs($x2 - $x1) < $spread} {
        error "modelbench: points at $x1 and $x2 leave the slope undecided"
    }
    set slope [expr {($y2 - $y1) / ($x2 - $x1)}]
    return [list [expr {$y1 - $slope * $x1}] $slope]
}

# A parasitic that comes out slightly negative is rounding and is taken as
# zero. One that is negative by more than a hundredth of its scale is not.
proc ::modelbench::parasitic {name value scale} {
    if {[number $value] >= 0} {
        return $value
    }
    if {-$value <= 0.01 * abs($scale)} {
        return 0.0
    }
    error "modelbench: $name of $value is negative"
}

proc ::modelbench::positive {name value} {
    if {!([number $value] > 0)} {
        error "modelbench: $name of $value is not positive"
    }
    return $value
}

# Model parameters from the block values and the loop levels
proc ::modelbench::fit {blocks levels vdd temp} {
    variable i_boost
    variable vdsat
    set ut [thermal_voltage $temp]
    set parameters [dict create i_boost $i_boost vdsat_pass $vdsat]

    # pass device
    set points {}
    foreach load {zero full} {
        set point [dict get $blocks pass $load]
        dict set point vsg [expr {$vdd - [dict get $levels ${load}_gate]}]
        dict set point vsd [expr {$vdd - [dict get $levels ${load}_vout]}]
        lappend points $point
    }
    lassign $points zero full
    set pass [fit_pass $zero $full $ut]
    foreach key {is_pass vt_pass n_pass lambda_pass} {
        dict set parameters $key [dict get $pass $key]
    }
    set sigma_zero [expr {1 - exp(-[dict get $pass q_zero])}]
    set sigma_full [expr {1 - exp(-[dict get $pass q_full])}]
    foreach key {cgs cgd} {
        lassign [two_point $sigma_zero [dict get $zero $key] $sigma_full [dict get $full $key]] weak slope
        dict set parameters ${key}_weak   [parasitic ${key}_weak $weak [dict get $full $key]]
        dict set parameters ${key}_strong [parasitic ${key}_strong [expr {$weak + $slope}] [dict get $full $key]]
    }
    dict set parameters cdb_pass [parasitic cdb [dict get $full cdb] [dict get $full cgd]]
    dict set parameters c_wire   [parasitic c_wire [dict get $full c_wire] [dict get $full cgs]]

    # amplifier, boost weight from the pass current as the model computes it
    set amp_zero [dict get $blocks amp zero]
    set amp_full [dict get $blocks amp full]
    set boost_zero [expr {tanh([dict get $zero current] / $i_boost)}]
    set boost_full [expr {tanh([dict get $full current] / $i_boost)}]
    foreach {key name} {gm gm_amp g_up g_up g_down g_down} {
        lassign [two_point $boost_zero [dict get $amp_zero $key] $boost_full [dict get $amp_full $key]] base slope
        dict set parameters $name $base
        dict set parameters [expr {$name eq "gm_amp" ? "gm_boost" : "${name}_boost"}] $slope
    }
    positive gm_amp [dict get $parameters gm_amp]
    positive "amplifier gm at full load" [dict get $amp_full gm]
    if {[dict get $amp_full g_up] + [dict get $amp_full g_down] <= 0} {
        error "modelbench: amplifier output conductance is not positive"
    }
    dict set parameters c_up   [dict get $amp_full c_up]
    dict set parameters c_down [parasitic c_down [dict get $amp_full c_down] [dict get $amp_full c_up]]
    dict set parameters c_in   [parasitic c_in [dict get $amp_full c_in] 1e-12]
    dict set parameters f_amp  [positive f_amp [dict get $amp_full f_amp]]

    # Miller and feedforward blocks
    set miller [dict get $blocks miller]
    dict set parameters rz [positive rz [dict get $miller rz]]
    dict set parameters cc [positive cc [dict get $miller cc]]
    dict set parameters c_miller_gate [parasitic c_miller_gate [dict get $miller c_gate] [dict get $miller cc]]
    dict set parameters c_miller_out  [parasitic c_miller_out [dict get $miller c_out] [dict get $miller cc]]
    set feedforward [dict get $blocks feedforward]
    dict set parameters cff [positive cff [dict get $feedforward cff]]
    dict set parameters c_ff_out [parasitic c_ff_out [dict get $feedforward c_out] [dict get $feedforward cff]]

    # divider
    set divider [dict get $blocks divider]
    dict set parameters r_divider [positive r_divider [dict get $divider r_divider]]
    dict set parameters ratio     [dict get $divider ratio]
    dict set parameters r_mux     [parasitic r_mux [dict get $divider r_mux] [dict get $divider r_divider]]
    dict set parameters c_tap     [parasitic c_tap [dict get $divider c_tap] [dict get $feedforward cff]]
    if {!([dict get $parameters ratio] > 0.2 && [dict get $parameters ratio] < 0.5)} {
        error "modelbench: divider ratio [dict get $parameters ratio] is off the string"
    }

    # supply
    dict set parameters i_quiescent [parasitic i_quiescent \
            [expr {[dict get $amp_zero supply] + [dict get $divider supply]}] 1e-6]
    dict for {name value} $parameters {
        number $value
    }
    return $parameters
}

# ---------------------------------------------------------------------------
# Fit of the slew drive and the amplifier's slew
# ---------------------------------------------------------------------------

proc ::modelbench::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set magnitude [expr {$br * $br + $bi * $bi}]
    if {!($magnitude > 0)} {
        error "modelbench: cannot divide by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $magnitude}] [expr {($ai * $br - $ar * $bi) / $magnitude}]]
}

# Frequency of one pole from the magnitude of a response relative to its
# low-frequency value
proc ::modelbench::magnitude_pole {ratio frequency} {
    if {!($ratio > 0 && $ratio < 0.999)} {
        error "modelbench: a response of [format %.4g $ratio] of its low-frequency value at $frequency Hz leaves the pole undecided"
    }
    return [expr {$frequency / sqrt(1.0 / ($ratio * $ratio) - 1)}]
}

# One direction of the drive at one GATE level: the saturated current at the
# end of the sweep, and the slope and current in the proportional range,
# fitted to i = i_max tanh(g (x - window) / i_max). Currents are signed as
# the direction pushes, offsets as the direction senses.
proc ::modelbench::fit_direction {name end near probe offset slope} {
    foreach value [list $end $near $probe $offset $slope] {
        number $value
    }
    if {!($end > 0)} {
        error "modelbench: the $name gives [format %.4g $end] A at the end of the sweep, so it does not act"
    }
    if {$end - $near > 0.05 * $end} {
        error "modelbench: the $name is not saturated at the end of the sweep ([format %.4g $near] A then [format %.4g $end] A)"
    }
    set share [expr {$probe / $end}]
    if {!($share > 0.02 && $share < 0.9)} {
        error "modelbench: the $name gives [format %.3g $share] of its saturated current at [format %.4g $offset] V, outside its proportional range"
    }
    if {!($slope > 0)} {
        error "modelbench: the $name's transconductance of $slope S is not positive"
    }
    set gain [expr {$slope / (1 - $share * $share)}]
    set excess [expr {$end / $gain * 0.5 * log((1 + $share) / (1 - $share))}]
    set window [expr {$offset - $excess}]
    if {!($window > 0)} {
        error "modelbench: the $name's window edge at [format %.4g $window] V leaves it on at rest"
    }
    return [dict create current $end gain $gain window $window]
}

# Lag-lead filter and output poles of the pull-up from its response at two
# frequencies, each relative to the low-frequency value. The output has two
# equal poles, one a mirror. For each output pole on a log grid from the
# middle frequency to ten times the top one, the filter is solved exactly at
# the middle frequency, and the pole that best predicts the complex response
# at the top one is kept. The drive has more poles than these, so the fit
# cannot be exact there.
proc ::modelbench::fit_filter {middle top f_middle f_top} {
    foreach value [concat $middle $top] {
        number $value
    }
    lassign $top top_re top_im
    set top_size [expr {hypot($top_re, $top_im)}]
    if {!($top_size > 0)} {
        error "modelbench: the pull-up has no response at $f_top Hz"
    }
    set best {}
    set span [expr {log10(10 * $f_top / $f_middle)}]
    for {set step 0} {$step <= 1000} {incr step} {
        set output [expr {$f_middle * 10 ** ($span * $step / 1000.0)}]
        set x [expr {$f_middle / $output}]
        set u [expr {[lindex $middle 0] * (1 - $x * $x) - 2 * [lindex $middle 1] * $x}]
        set v [expr {[lindex $middle 1] * (1 - $x * $x) + 2 * [lindex $middle 0] * $x}]
        if {!($v < 0 && $u < 1)} {
            continue
        }
        set x_pole [expr {($u - 1) / $v}]
        set x_zero [expr {$v + $u * $x_pole}]
        if {!($x_zero > 0 && $x_zero < $x_pole)} {
            continue
        }
        set pole [expr {$f_middle / $x_pole}]
        set zero [expr {$f_middle / $x_zero}]
        set filter [complex_divide [list 1.0 [expr {$f_top / $zero}]] [list 1.0 [expr {$f_top / $pole}]]]
        set y [expr {$f_top / $output}]
        lassign [complex_divide $filter [list [expr {1 - $y * $y}] [expr {2 * $y}]]] re im
        set miss [expr {hypot($re - $top_re, $im - $top_im) / $top_size}]
        if {$best eq "" || $miss < [lindex $best 0]} {
            set best [list $miss $pole [expr {$x_zero / $x_pole}] $output]
        }
    }
    if {$best eq ""} {
        error "modelbench: the pull-up's response at $f_middle Hz fits no lag-lead filter, so it shows no lag"
    }
    lassign $best miss pole share output
    if {$miss > 0.6} {
        error "modelbench: the pull-up's filter misses its response at $f_top Hz by [format %.0f [expr {100 * $miss}]] %, so the fit is undecided"
    }
    return [dict create f_filter $pole filter_share $share f_pull_up $output miss $miss]
}

# GATE where the overdriven amplifier's current falls to half of its value
# at the inner end of a sweep. Points run from the inner end to the rail.
proc ::modelbench::half_point {gates currents} {
    set reference [number [lindex $currents 0]]
    if {!($reference > 0)} {
        error "modelbench: the amplifier gives [format %.4g $reference] A away from the rail, so it does not slew"
    }
    set half [expr {0.5 * $reference}]
    for {set index 1} {$index < [llength $currents]} {incr index} {
        set current [number [lindex $currents $index]]
        if {$current < $half} {
            set previous [lindex $currents [expr {$index - 1}]]
            set low  [lindex $gates [expr {$index - 1}]]
            set high [lindex $gates $index]
            return [expr {$low + ($high - $low) * ($previous - $half) / ($previous - $current)}]
        }
    }
    error "modelbench: the amplifier's current never falls to half next to the rail"
}

proc ::modelbench::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [number $value]}]
    }
    return [expr {$sum / [llength $values]}]
}

# Slew parameters from the slew deck's readings, each averaged over the two
# GATE levels
proc ::modelbench::fit_slew {values phasors} {
    variable frequencies
    variable low
    variable high
    variable top
    variable window_soft
    variable swing_span
    variable swing_steps
    set fits {}
    foreach load {zero full} {
        foreach direction {up down} sign {1 -1} {
            set drive {}
            foreach point {end near probe} {
                dict set drive $point [expr {$sign * [dict get $values drive_${load}_${point}_$direction]}]
            }
            set name [expr {$direction eq "up" ? "pull-up" : "pull-down"}]
            set response [dict get $phasors ac_${load}_$direction]
            set fit [fit_direction $name [dict get $drive end] [dict get $drive near] [dict get $drive probe] \
                    [expr {$sign * [dict get $values offset_probe_$direction]}] [lindex $response 0 0]]
            set idle [number [dict get $values drive_${load}_idle]]
            if {abs($idle) > 0.05 * [dict get $drive probe]} {
                error "modelbench: the slew drive gives [format %.4g $idle] A at rest at the $load-load GATE level"
            }
            set base [lindex $response 0]
            if {$direction eq "up"} {
                set fit [dict merge $fit [fit_filter [complex_divide [lindex $response 1] $base] \
                        [complex_divide [lindex $response 2] $base] \
                        [lindex $frequencies $high] [lindex $frequencies $top]]]
            } else {
                lassign [complex_divide [lindex $response 2] $base] re im
                dict set fit f_pull_down [magnitude_pole [expr {hypot($re, $im)}] [lindex $frequencies $top]]
            }
            dict for {key value} [dict remove $fit miss] {
                dict lappend fits $direction $key $value
            }
        }
    }
    set parameters [dict create window_soft $window_soft]
    foreach direction {up down} {
        set found {}
        foreach {key value} [dict get $fits $direction] {
            dict lappend found $key $value
        }
        dict set parameters i_pull_$direction [mean [dict get $found current]]
        dict set parameters g_pull_$direction [mean [dict get $found gain]]
        dict set parameters window_$direction [mean [dict get $found window]]
        dict set parameters f_pull_$direction [mean [dict get $found f_pull_$direction]]
        if {$direction eq "up"} {
            dict set parameters f_filter [mean [dict get $found f_filter]]
            dict set parameters filter_share [mean [dict get $found filter_share]]
        }
    }

    # amplifier slew and swing
    set slews {}
    foreach load {zero full} {
        foreach direction {up down} {
            set value [dict get $values slew_${load}_$direction]
            if {!($value > 0)} {
                error "modelbench: the overdriven amplifier gives [format %.4g $value] A $direction at the $load-load GATE level"
            }
            lappend slews $value
        }
    }
    dict set parameters i_slew [mean $slews]
    set step [expr {$swing_span / $swing_steps}]
    set gates {}
    set ups {}
    set downs {}
    for {set index 0} {$index <= $swing_steps} {incr index} {
        lappend gates [expr {$step * $index}]
        lappend ups [dict get $values swing_up_$index]
        lappend downs [dict get $values swing_down_[expr {$swing_steps - $index}]]
    }
    dict set parameters head_up [expr {$swing_span - [half_point $gates $ups]}]
    dict set parameters head_down [half_point [lreverse $gates] $downs]
    return $parameters
}

# ---------------------------------------------------------------------------
# Model deck
# ---------------------------------------------------------------------------

# One regulator for PSRR and one for each loop load. The loop gain is read
# at the amplifier's input: with VREF driven, FB/VREF is T/(1 + T).
proc ::modelbench::model_deck {osdi parameters vdd temp iload cload} {
    set card ".model rail cahoot_rail"
    foreach name [lsort [dict keys $parameters]] {
        append card "\n+ $name=[format %.10g [dict get $parameters $name]]"
    }
    set text "model bench, behavioural model\n.temp $temp\n$card\n"
    foreach {name load vin_ac vref_ac} [list psrr $iload 1 0 zero 0 0 1 full $iload 0 1] {
        append text [string map [list @N@ $name @LOAD@ $load @VDD@ $vdd @CLOAD@ $cload \
                @VINAC@ $vin_ac @VREFAC@ $vref_ac] {
VIN_@N@     VIN_@N@     0           DC @VDD@ AC @VINAC@
VREF0_@N@   VREF0_@N@   0           DC 0.4 AC @VREFAC@
RREF_@N@    VREF0_@N@   VREF_@N@    20k
IBIAS_@N@   VIN_@N@     IBIAS_@N@   2u
RBIAS_@N@   VIN_@N@     IBIAS_@N@   10Meg
RT3_@N@     TRIM3_@N@   0           1k
RT2_@N@     TRIM2_@N@   0           1k
RT1_@N@     TRIM1_@N@   0           1k
RT0_@N@     TRIM0_@N@   0           1k
N@N@ VIN_@N@ 0 VOUT_@N@ VREF_@N@ IBIAS_@N@ TRIM3_@N@ TRIM2_@N@ TRIM1_@N@ TRIM0_@N@ rail
BLOAD_@N@   VOUT_@N@    0           I=@LOAD@*tanh(max(v(VOUT_@N@), 0)/0.1)
CLOAD_@N@   VOUT_@N@    0           @CLOAD@
}]
    }
    append text [string map [list @OSDI@ $osdi] {
.control
pre_osdi @OSDI@
set numdgt=10
op
let model_vout = v(vout_psrr)
print model_vout
ac dec 40 10 1g
let psrr_db = -db(v(vout_psrr))
meas ac psrr_100k_db find psrr_db at=100k
}]
    foreach name {zero full} {
        append text [string map [list @N@ $name] {
let h_@N@ = v(n@N@#fb)/v(vref_@N@)
let t_@N@ = h_@N@/(1 - h_@N@)
let loop_db_@N@ = db(t_@N@)
let loop_deg_@N@ = 180/pi*cph(t_@N@)
meas ac crossover_@N@_hz when loop_db_@N@=0 fall=last
meas ac phase_@N@_deg find loop_deg_@N@ when loop_db_@N@=0 fall=last
let margin_@N@_deg = 180 + phase_@N@_deg
print margin_@N@_deg
}]
    }
    append text ".endc\n.end\n"
    return $text
}

proc ::modelbench::model_names {} {
    return {model_vout psrr_100k_db crossover_zero_hz margin_zero_deg crossover_full_hz margin_full_deg}
}

# |model - transistors| in dB
proc ::modelbench::psrr_error {model transistors} {
    return [expr {abs([number $model] - [number $transistors])}]
}

# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

proc ::modelbench::parameter_text {parameters title} {
    set text "# $title\n"
    foreach name [lsort [dict keys $parameters]] {
        append text [format "%-16s %.10g\n" $name [dict get $parameters $name]]
    }
    return $text
}

# A parameter file as parameter_text writes it, comments aside
proc ::modelbench::read_parameters {path} {
    set text [read_text $path]
    set parameters {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            error "modelbench: $path holds the line \"$line\""
        }
        lassign $line name value
        if {[dict exists $parameters $name]} {
            error "modelbench: $path sets $name twice"
        }
        dict set parameters $name [number $value]
    }
    if {![dict size $parameters]} {
        error "modelbench: $path sets no parameter"
    }
    return $parameters
}

# ---------------------------------------------------------------------------
# One corner
# ---------------------------------------------------------------------------

proc ::modelbench::run {} {
    variable root
    set folder  [setting SIGNOFF_DIR]
    set header  [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set vdd     [number [setting SIGNOFF_VDD]]
    set temp    [number [setting SIGNOFF_TEMP]]
    set iload   [spice_number [setting SIGNOFF_ILOAD]]
    set cload   [spice_number [setting SIGNOFF_CLOAD]]
    set osdi    [file join $root build model cahoot_rail.osdi]
    if {![file exists $osdi]} {
        error "modelbench: $osdi is not built"
    }
    if {!($iload > 1e-3)} {
        error "modelbench: the boost fit needs a full load above 1 mA, not $iload A"
    }

    # regulator on transistors
    set deck [file join $folder transistors.sp]
    write $deck [transistor_deck $header $netlist $iload $cload]
    set levels [readings [simulate $deck] [transistor_names]]
    regulates [dict get $levels full_vout]
    regulates [dict get $levels zero_vout]

    # blocks at the loop's operating points
    set deck [file join $folder blocks.sp]
    write $deck [block_deck $header $netlist $levels]
    set text [simulate $deck]
    set indices [list $::modelbench::low $::modelbench::high $::modelbench::top]
    set scalars [readings $text [block_scalars]]
    set phasors [phasors [readings $text [phasor_names [block_phasors] $indices]] [block_phasors] $indices]
    held $scalars $levels
    set blocks [measure $scalars $phasors]
    set parameters [fit $blocks $levels $vdd $temp]

    # slew drive and amplifier in large signal
    set deck [file join $folder drive.sp]
    write $deck [drive_deck $header $netlist $levels]
    set text [simulate $deck]
    set values [readings $text [drive_names]]
    set drive [phasors [readings $text [phasor_names [slew_phasors] $indices]] [slew_phasors] $indices]
    set deck [file join $folder swing.sp]
    write $deck [swing_deck $header $netlist $levels $vdd]
    set values [dict merge $values [readings [simulate $deck] [swing_names]]]
    set parameters [dict merge $parameters [fit_slew $values $drive]]

    # model
    set deck [file join $folder model.sp]
    write $deck [model_deck $osdi $parameters $vdd $temp $iload $cload]
    set model [readings [simulate $deck] [model_names]]
    regulates [dict get $model model_vout]

    set figures [list \
        psrr_100k_error_db       [psrr_error [dict get $model psrr_100k_db] [dict get $levels psrr_100k_db]] \
        psrr_100k_db             [dict get $model psrr_100k_db] \
        transistor_psrr_100k_db  [dict get $levels psrr_100k_db] \
        phase_margin_zero_deg    [dict get $model margin_zero_deg] \
        phase_margin_full_deg    [dict get $model margin_full_deg] \
        crossover_zero_hz        [dict get $model crossover_zero_hz] \
        crossover_full_hz        [dict get $model crossover_full_hz]]
    write [file join $folder parameters.txt] [parameter_text $parameters \
            "Model parameters at [setting SIGNOFF_CORNER], written by benches/model.tcl"]
    foreach {name value} $figures {
        puts [format "%-24s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {modelbench::run} message]} {
        puts stderr $message
        exit 1
    }
}
