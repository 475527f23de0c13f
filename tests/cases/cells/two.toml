kind = "cells"
kit  = "nokit"

[[corner]]
name    = "typ"
process = "tt"
vdd     = 1.20
temp    = 25
params  = {vddh = 3.30, vbb = 0.0}

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.32
temp    = -40
params  = {vddh = 3.60, vbb = 0.1}
