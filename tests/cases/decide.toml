title = "Decisions after the single trim: thresholds 3 and 6 units from the ideal sum"
kind = "decide"

[stimulus]
seed = 7301
reset_chips = 2
chips = 64
margins = [3, -3, 6, -6]
