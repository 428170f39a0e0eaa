title = "Start-up: thresholds alternately 20 units above and below the ideal sum"
kind = "startup"

# (a) 3 chips of reset, pd falls during the 5th chip, 42 chips judged;
# (b) 10 chips with both supplies off and rst_n low (the ramp takes the
# first 2 of the next chips, rst_n rising after it), 42 chips judged.
[stimulus]
seed = 5113
reset_chips = 3
chips = 42
off_chips = 12
margin = 20
