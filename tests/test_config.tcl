# ---------------------------------------------------------------------------
# test_config.tcl  reader for the signoff TOML files
# ---------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. scripts config.tcl]
set ::cases [file join $here cases]

test full_file {
    set path [file join $::cases config_full.toml]
    check::equal [config::includes $path] {signoff/rail.limits.toml signoff/rail#corners.toml}
    check::equal [config::benches $path]  {loop psrr}
    check::equal [config::name $path]     rail-base
}

test default_name {
    check::equal [config::name [file join $::cases config_nameless.toml]] config_nameless
}

test no_include {
    check::equal [config::includes [file join $::cases config_nameless.toml]] {}
}

test broken_files {
    check::fails [list config::benches  [file join $::cases config_unterminated.toml]] "*unbalanced*"
    check::fails [list config::benches  [file join $::cases config_nameless.toml]]     "*no name*"
    check::fails [list config::includes [file join $::cases config_include_number.toml]] "*not a*string*"
    check::fails [list config::benches  [file join $::cases absent.toml]]
}
