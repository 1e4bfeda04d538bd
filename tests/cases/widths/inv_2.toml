name = "inv_2"
inputs = ["A"]
outputs = ["Y"]
state = "Y = !A"
drive = 2

[[stage]]
output = "Y"
pull_down = "A"
pull_up = "A"
