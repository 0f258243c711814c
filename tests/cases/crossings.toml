# A project configuration in small, for tests/test_crossings.py
include = "tests/cases/crossings_limits.toml"

[[spec]]
name = "s22"
figure = "sp.s22_db"
max = -8
unit = "dB"
