include = "tests/cases/char/corners/nosuch.toml"
