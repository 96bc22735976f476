# Reader case: "quotes", [brackets] and # in comments and strings
include = [
    "signoff/rail.limits.toml",   # the locked part
    'signoff/rail#corners.toml',
]
name = "rail-$variant"

[vars]
variant = "base"
var     = "wrong"

[spice]
options = "reltol=1e-4"
init    = ["set num_threads=1"]

[[bench]]
name = "loop"
deck = "benches/loop.sp"
at   = {iload = [0, "10u"], cload = ["50p", "200p"]}

[[bench]]
name = 'psrr'
deck = "benches/psrr.sp"
