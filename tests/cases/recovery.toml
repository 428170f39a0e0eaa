title = "Recovery: 40 units opposite to 1 unit of overdrive, and the deepest clamps"
kind = "recovery"

[stimulus]
seed = 9001
reset_chips = 2
threshold = 64
steps = [[-40, 1], [40, -1]]
deep_steps = [[-209, 1], [105, -1]]
