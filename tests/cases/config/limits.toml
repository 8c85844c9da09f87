# Test configuration: locked part
kind = "models"
kit = "nokit"

[[corner]]
name = "typ"              # first corner
process = "tt"

[[corner]]
name = "hot"
process = "ff"
params = {vpl = 3.6}

[[spec]]
name = "not_a_corner"
figure = "loop.pm_deg"
