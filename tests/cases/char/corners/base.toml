# locked part: two corners
[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 25
params = {vddl = 1.2}

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 125
