# No worst row of the level-up benches
[[spec]]
name    = "levelup_1_rise_typ"
figure  = "levelup_1_transient.rise_ps"
max     = 740
corners = ["typ_1p20V_3p30V_25C"]
