name = "inv_1"
inputs = ["A"]
outputs = ["Y"]
state = "Y = !A"
drive = 1

[[stage]]
output = "Y"
pull_down = "A"
pull_up = "A"
