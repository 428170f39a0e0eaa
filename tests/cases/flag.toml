title = "Flag test: one full-scale echo among idle chips"
kind = "flag"

[stimulus]
reset_chips = 2
idle_before = 25
idle_after = 35
threshold = 64
