# Worst rows whose temperature is a word
[[spec]]
name    = "levelup_1_rise_worst"
figure  = "levelup_1_transient.rise_ps"
max     = 1800
corners = ["slow_1p08V_3p00V_125C"]
at      = {vddh = [3.0, 3.6], temp = ["cold", 125]}

[[spec]]
name    = "levelup_1_lowest_vddl_worst"
figure  = "levelup_1_lowest_vddl.vddl_v"
max     = 1.0
corners = ["slow_1p08V_3p00V_125C"]
at      = {vddh = [3.0, 3.6], temp = ["cold", 125]}

[[spec]]
name    = "leveldown_1_rise_worst"
figure  = "leveldown_1_transient.rise_ps"
max     = 1800
corners = ["typ_1p20V_3p30V_25C"]
at      = {vddh = [3.3], temp = [0]}

[[spec]]
name    = "levelup_1_rise_typ"
figure  = "levelup_1_transient.rise_ps"
max     = 740
corners = ["typ_1p20V_3p30V_25C"]
