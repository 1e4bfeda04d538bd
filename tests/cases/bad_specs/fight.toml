name = "nor2"
inputs = ["A", "B"]
outputs = ["Y"]
state = "Y = !(A|B)"

[[stage]]
output = "Y"
pull_down = "A + B"
pull_up = "A + B"
