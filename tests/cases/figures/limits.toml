# Corners of the figures tests, those of the sampler's sign-off
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
temp = 27

[[corner]]
name = "fs_cold"
process = "fs"
temp = -40
cap = "low"

[[corner]]
name = "ff_hot"
process = "ff"
temp = 85
cap = "low"

[[corner]]
name = "fs_hot"
process = "fs"
temp = 85
cap = "low"

[[corner]]
name = "sf_cold"
process = "sf"
temp = -40
cap = "high"

[[spec]]
name = "noise"
figure = "noise.inband_uvrms"
max = 20
unit = "uVrms"
