title = "Mean supply current: seeded random samples at threshold 64"
kind = "power"

[stimulus]
seed = 2207
reset_chips = 2
chips = 52
threshold = 64
