title = "Start-up: decisions alternate from the first judged chip of each power-up"
kind = "startup"

# (a) 3 chips of reset, then 60 chips; the deck holds pd high for the first
# 16 of them (until 1.85 us), which fill the window (the register shifts
# during pd) and are not judged; thresholds 20 units from the full window's
# sum, which alternates +20 and -19;
# (b) 12 chips with rst_n low, both supplies off and then ramped over the
# last 2.5 of them (the deck), then 42 chips from a cleared register whose
# partial and then full window's sum lies above and below the threshold in
# turn: 3 units (the function_tt row's margin) for the first 6 chips, 6 (the
# function row's) after them.
[stimulus]
seed = 5113
reset_chips = 3
chips = 60
pd_chips = 16
chips_b = 42
off_chips = 12
margin = 20
margin_b = 6
margin_fill = 3
fill_chips = 6
