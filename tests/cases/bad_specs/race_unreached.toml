name = "mutex2_1"
inputs = ["R1", "R2"]
outputs = ["G1", "G2"]
state = ["G1 = R1&(G1 | !R2)", "G2 = R2&(G2 | !R1)"]

# the race also declares both grants, which the latch never gives
[[race]]
inputs = { R1 = 1, R2 = 1 }
from = { G1 = 0, G2 = 0 }
to = [{ G1 = 1, G2 = 0 }, { G1 = 0, G2 = 1 }, { G1 = 1, G2 = 1 }]

[[stage]]
output = "X1"
pull_down = "R1*X2"
pull_up = "R1 + X2"

[[stage]]
output = "X2"
pull_down = "R2*X1"
pull_up = "R2 + X1"

[[stage]]
output = "G1"
pull_down = "X1"
pull_up = "X1"
pull_up_source = "X2"

[[stage]]
output = "G2"
pull_down = "X2"
pull_up = "X2"
pull_up_source = "X1"
