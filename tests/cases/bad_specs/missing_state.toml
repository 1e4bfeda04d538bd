name = "c2_1"
inputs = ["A", "B"]
outputs = ["Q"]

[[stage]]
output = "SN"
pull_down = "A*B + Q*(A + B)"
pull_up = "A*B + Q*(A + B)"

[[stage]]
output = "Q"
pull_down = "SN"
pull_up = "SN"
