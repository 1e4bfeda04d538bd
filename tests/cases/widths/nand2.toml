name = "nand2_1"
inputs = ["A", "B"]
outputs = ["Y"]
state = "Y = !(A&B)"
drive = 1

[[stage]]
output = "Y"
pull_down = "A*B"
pull_up = "A + B"
