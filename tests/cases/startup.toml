title = "Start-up: decisions alternate from the first judged chip of each power-up"
kind = "startup"

# (b) 3 chips with rst_n low from a discharged circuit: both supplies at 0 V,
# then ramped over 200 ns from 50 ns (the deck), then 42 chips from a
# cleared register whose partial and then full window's sum lies above and
# below the threshold in turn: 3 units (the function_tt row's margin) for
# the first 6 chips, 6 (the function row's) after them;
# (a) then 60 chips; the deck holds pd high for the first 16 of them (from
# 75 ns into the first, after the last (b) chip's flag has shown, to 50 ns
# before the 17th), which fill the window (the register shifts during pd)
# and are not judged; thresholds 20 units from the full window's sum, which
# alternates +20 and -19.
[stimulus]
seed = 5113
off_chips = 3
chips_b = 42
chips = 60
pd_chips = 16
margin = 20
margin_b = 6
margin_fill = 3
fill_chips = 6
