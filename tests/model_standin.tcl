# ---------------------------------------------------------------------------
# model_standin.tcl  header of the model bench's stand-in runs
# ---------------------------------------------------------------------------

# A header as signoff writes one at tt, with each known value as a .param
proc standin_header {folder values} {
    file mkdir $folder
    set header [file join $folder header.sp]
    set lines [list ".temp 27" ".param vdd=1.8"]
    dict for {name value} $values {
        lappend lines ".param $name=$value"
    }
    modelbench::write $header "[join $lines \n]\n"
    return $header
}
