name = "c2r_1"
inputs = ["A", "B", "RESET_B"]
outputs = ["Q"]
state = "Q = RESET_B&(A&B | Q&(A|B))"
drive = 1

[[stage]]
output = "SN"
pull_down = "(A*B + Q*(A + B))*RESET_B"
pull_up = "A*B + Q*(A + B) + RESET_B"

[[stage]]
output = "Q"
pull_down = "SN"
pull_up = "SN"
