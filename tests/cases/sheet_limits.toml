# limits of the sheet tests, included by sheet_config.toml
[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 60
unit   = "dB"
