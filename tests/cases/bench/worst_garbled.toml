# A limits file that is not TOML
[[spec]
name = "levelup_1_rise_worst"
