name = "c2_4"
inputs = ["A", "B"]
outputs = ["Q"]
state = "Q = A&B | Q&(A|B)"
drive = 4

[[stage]]
output = "SN"
pull_down = "A*B + Q*(A + B)"
pull_up = "A*B + Q*(A + B)"

[[stage]]
output = "Q"
pull_down = "SN"
pull_up = "SN"
