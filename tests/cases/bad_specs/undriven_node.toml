name = "c2_dynamic"
inputs = ["A", "B"]
outputs = ["Q"]
state = "Q = A&B | Q&(A|B)"

[[stage]]
output = "SN"
pull_down = "A*B"
pull_up = "A*B"

[[stage]]
output = "Q"
pull_down = "SN"
pull_up = "SN"
