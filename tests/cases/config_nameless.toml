# Reader case: a bench without a name
[[bench]]
deck = "benches/loop.sp"
