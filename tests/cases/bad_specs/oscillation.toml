name = "ring"
inputs = ["EN"]
outputs = ["Y"]
state = "Y = !(EN&Y)"

[[stage]]
output = "Y"
pull_down = "EN*Y"
pull_up = "EN + Y"
