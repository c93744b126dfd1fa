# Limits for the wire report's tests
kind = "models"
kit = "asap7"

[[spec]]
name = "spread"
figure = "alpha.spread_ps"
max = 4
unit = "ps"
corners = ["ss"]
reason = "test row at one corner"

[[spec]]
name = "band"
figure = "alpha.band_mhz"
min = 3
max = 8
unit = "MHz"

[[spec]]
name = "overlap"
figure = "beta.overlap_mhz"
min = 0
unit = "MHz"

[[spec]]
name = "band_stretch"
figure = "alpha.band_mhz"
max = 5
unit = "MHz"
stretch = true
