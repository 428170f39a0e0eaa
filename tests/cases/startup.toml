title = "Start-up: thresholds alternately 20 units above and below the ideal sum"
kind = "startup"

# (a) 3 chips of reset, then 60 chips; the deck holds pd high for the first
# 16 of them (until 1.85 us), which fill the window (the register shifts
# during pd) and are not judged, so the decisions alternate from the first
# chip after pd falls;
# (b) 12 chips with rst_n low, both supplies off and then ramped over the
# last 2.5 of them (the deck), then 42 chips.
[stimulus]
seed = 5113
reset_chips = 3
chips = 60
pd_chips = 16
chips_b = 42
off_chips = 12
margin = 20
