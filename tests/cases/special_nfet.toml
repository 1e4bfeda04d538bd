name = "special_nfet"
inputs = ["A", "B"]
outputs = ["Q"]
state = "Q = A&B | Q&(A|B)"
drive = 1

[[stage]]
output = "SN"
pull_down = "A*B + Q*(A + B)"
pull_up = "A*B + Q*(A + B)"
nfet_w = 0.36
pfet_w = 0.42

[[stage]]
output = "Q"
pull_down = "SN"
pull_up = "SN"
