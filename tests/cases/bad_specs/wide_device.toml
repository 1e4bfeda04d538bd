name = "c2_1"
inputs = ["A", "B"]
outputs = ["Q"]
state = "Q = A&B | Q&(A|B)"
drive = 1

[[stage]]
output = "SN"
pull_down = "A*B + Q*(A + B)"
pull_up = "A*B + Q*(A + B)"
pfet_w = 1000.0

[[stage]]
output = "Q"
pull_down = "SN"
pull_up = "SN"
