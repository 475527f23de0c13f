# no_fast.corners.toml  Corners without an ff corner

kind = "cells"
kit  = "nokit"

[[corner]]
name    = "typ_1p20V_3p30V_25C"
process = "tt"
vdd     = 1.20
temp    = 25
params  = {vddh = 3.30, vbb = 0.0}
