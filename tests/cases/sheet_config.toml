# configuration of the sheet tests
include = "tests/cases/sheet_limits.toml"

[[spec]]
name   = "settle"
figure = "settle.settle_ns"
max    = 120
unit   = "ns"

[[spec]]
name    = "psrr"
figure  = "rejection.psrr_db"
min     = 40
unit    = "dB"
samples = 3

[[spec]]
name   = "noise"
figure = "noise.noise_uv"
min    = 10
max    = 250
unit   = "uV"
