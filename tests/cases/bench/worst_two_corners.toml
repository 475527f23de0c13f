# Two worst rows of the level-up benches at different corners
[[spec]]
name    = "levelup_1_rise_worst"
figure  = "levelup_1_transient.rise_ps"
max     = 1800
corners = ["slow_1p08V_3p00V_125C"]
at      = {vddh = 3.6, temp = [-40, 125]}

[[spec]]
name    = "levelup_1_rise_worst_cold"
figure  = "levelup_1_transient.rise_ps"
max     = 1800
corners = ["typ_1p20V_3p30V_25C"]
at      = {vddh = 3.0, temp = -40}
