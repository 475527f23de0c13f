# Two corners, named as the kit's I/O Liberty files are
kind = "cells"
kit  = "nokit"

[[corner]]
name    = "typ_1p20V_3p30V_25C"
process = "tt"
vdd     = 1.20
temp    = 25
params  = {vddh = 3.30, vbb = 0.0}

[[corner]]
name    = "slow_1p08V_3p00V_125C"
process = "ss"
vdd     = 1.08
temp    = 125
params  = {vddh = 3.00, vbb = 0.0}
