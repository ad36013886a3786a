# a corner of its own that lacks its process
[[corner]]
name = "cold"
vdd = 3.6
temp = -40
