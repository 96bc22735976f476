# ---------------------------------------------------------------------------
# ngspice_log.tcl  lines of an ngspice log that void a run
# ---------------------------------------------------------------------------

namespace eval ::ngspicelog {
    variable patterns {
        {^\s*(error|fatal)\M}
        {error:}
        {timestep too small}
        {simulation\(s\) aborted}
        {no such (vector|command)}
        {is not available}
        {could not|cannot open|unable to}
        {^\s*undefined}
    }
}

# A transient operating point that converged is not a fault, because the
# regulator's operating point needs it at some corners and samples. Its
# stepping messages are skipped, so that a caller may add "failed" to the
# patterns. Each bench holds VOUT to the regulating window instead.
proc ::ngspicelog::faults {text {extra {}}} {
    variable patterns
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {transient op (started|finished successfully)|source stepping failed|gmin stepping failed} $line]} {
            continue
        }
        foreach pattern [concat $patterns $extra] {
            if {[regexp -nocase -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}
