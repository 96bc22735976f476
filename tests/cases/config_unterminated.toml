# Reader case: an array that never closes
include = ["signoff/rail.limits.toml",
name = "rail"
