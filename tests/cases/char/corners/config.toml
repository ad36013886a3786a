# a configuration that adds a field to a locked corner and a corner of its own
include = "tests/cases/char/corners/base.toml"

[[corner]]
name = "typ"
lib = ["lib/typ.lib"]

[[corner]]
name = "cold"
process = "sf"
vdd = 3.6
temp = -40
